# ==========================================================================
# characterise.py  npn13G2 Nx 10 device table and noise cross-check
# ==========================================================================
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import brentq

from brila import tech
from brila.design import devices
from brila.design.tfd import BOLTZMANN, KELVIN

UNITS    = 10                   # Nx of one npn13G2
V_CE     = 0.55                 # V, Q1's V_CE in the LNA's DC budget
CURRENTS = (0.1e-3, 0.2e-3, 0.3e-3, 0.5e-3, 0.75e-3, 1.0e-3, 1.5e-3, 2.0e-3, 3.0e-3, 5.0e-3)
F_RF     = 2.44e9               # Hz

# The self-heating network (rth, cth) has its pole near 30 MHz, and below
# about 200 MHz Y11 and Y21 carry thermal feedback. 500 MHz is clear of it
# and still far below f_T.
F_LOW    = 500e6                # Hz

# |h21| sweep for the unity crossing
SWEEP_START  = 1e9              # Hz
SWEEP_STOP   = 4e12             # Hz
SWEEP_POINTS = 40               # a decade

# DC blocks of 1 F leave the AC matrix so stiff that the Y readings scatter
# by up to 1 %. 1 uF is -j0.3 mohm at 500 MHz.
BLOCK    = 1e-6                 # F
FEED     = 1.0                  # H

# I_B and the Y parameters are read to six digits, past the default tolerance.
OPTIONS = ".options reltol=1e-7 vntol=1e-12 abstol=1e-16"

HBT_LIBRARY = "libs.tech/ngspice/models/cornerHBT.lib"
DEVICE      = f"X1 c b 0 0 npn13G2 Nx={UNITS}\n.nodeset v(x1.t)=0"
INSTANCE    = "q.x1.qnpn13g2"
MODEL       = "x1:npn13g2_nx_vbic"

# Noise cross-check, R_S from 10 ohm to 10 kohm
NOISE_CORNER        = "tt"
NOISE_CURRENT       = 0.75e-3   # A
NOISE_RESISTANCES   = tuple(float(f"{10 ** (1 + step / 4):.4g}") for step in range(13))
NOISE_FIT_TOLERANCE = 1e-6      # relative, of the input-referred noise power
TRACE               = 1e-18     # H, the source inductor of the resistive runs

# Log words that fail a run
FATAL = re.compile(r"error|warning|abort|singular|too small|convergence|not found|unknown|\bnan\b",
                   re.IGNORECASE)
VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class CharacteriseError(RuntimeError):
    """An ngspice run failed or its output cannot be read or trusted."""


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------

def ngspice_version() -> str:
    code, log = _run_ngspice(["-v"], None)
    if code != 0:
        raise CharacteriseError(f"ngspice -v exited with {code}")
    match = re.search(r"ngspice-(\S+)", log)
    if not match:
        raise CharacteriseError("ngspice -v printed no version")
    return match.group(1)


def _run_ngspice(arguments: list, folder: Path | None) -> tuple:
    program = shutil.which("ngspice")
    if program is None:
        raise CharacteriseError("ngspice is not on PATH")
    try:
        done = subprocess.run([program, *arguments], cwd=folder, capture_output=True,
                              text=True, check=False, stdin=subprocess.DEVNULL,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise CharacteriseError(f"ngspice did not start: {error}") from None
    return done.returncode, done.stdout + done.stderr


def run_deck(text: str, folder: Path) -> str:
    """ngspice on one deck in its own run folder, without any .spiceinit.

    Returns the log. A warning, a failed op or a non-zero exit is an error,
    so a run that needed gmin stepping is refused rather than read.
    """
    try:
        folder.mkdir(parents=True, exist_ok=False)
    except FileExistsError:
        raise CharacteriseError(f"run folder {folder} exists already") from None
    (folder / "deck.sp").write_text(text)
    code, log = _run_ngspice(["-b", "-n", "deck.sp"], folder)
    (folder / "deck.log").write_text(log)
    if code != 0:
        raise CharacteriseError(f"ngspice exited with {code} in {folder}")
    for line in log.splitlines():
        if FATAL.search(line):
            raise CharacteriseError(f"ngspice in {folder}: {line.strip()}")
    return log


def printed(log: str, folder: Path) -> dict:
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise CharacteriseError(f"ngspice in {folder} printed {name} twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise CharacteriseError(f"ngspice in {folder} printed {name} = {text}") from None
    return values


def need(values: dict, names: list, folder: Path) -> list:
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"ngspice in {folder} printed no {', '.join(missing)}")
    found = [values[name] for name in names]
    bad = [name for name, value in zip(names, found) if not math.isfinite(value)]
    if bad:
        raise CharacteriseError(f"ngspice in {folder} printed {', '.join(bad)} not finite")
    return found


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def header(corner: devices.Corner, title: str) -> str:
    library = tech.kit_file(HBT_LIBRARY)
    return "\n".join([
        f"* {title}",
        f".lib {library} hbt_{corner.hbt}",
        f".temp {corner.temp:g}",
        OPTIONS,
        "",
    ])


def base_guess(temp: float, i_c: float) -> float:
    """Rough V_BE of the unit, for the op's start."""
    return 0.78 + 0.0265 * math.log(i_c / 0.75e-3) - 1.3e-3 * (temp - 27.0)


def servo(i_c: float, temp: float) -> str:
    """Holds I_C at Iset and V_CE at Vset through the base, at DC only.

    The base is driven through 1 H and V_CE is sensed through 1 H into 1 uF,
    so the loop is open at every AC and noise frequency; all its parts are
    noiseless. V_CE misses Vset by (V_BE - guess) / 1e4, some microvolts.
    Without a start near the answer the loop's gain sends the first Newton
    step into thermal runaway, so the op starts from .nodeset values.
    """
    guess = base_guess(temp, i_c)
    return "\n".join([
        "* Bias servo",
        f"Iset    0      c      DC {i_c:.6g}",
        f"Lsense  c      sense  {FEED:g}",
        f"Csense  sense  0      {BLOCK:g}",
        "Eservo  feed   ref    sense  vset  1e4",
        f"Vset    vset   0      DC {V_CE:g}",
        f"Vref    ref    0      DC {guess:.4f}",
        f"Lfeed   feed   bfeed  {FEED:g}",
        "Vib     bfeed  b      DC 0",
        f".nodeset v(c)={V_CE:g} v(sense)={V_CE:g} v(b)={guess:.4f} v(bfeed)={guess:.4f} "
        f"v(feed)={guess:.4f}",
        "",
    ])


def biased_device(corner: devices.Corner, title: str, i_c: float, body: str) -> list:
    return [header(corner, title), servo(i_c, corner.temp), "* Device", body, ""]


def bias_deck(corner: devices.Corner, i_c: float) -> str:
    model = f"@{MODEL}"
    device = f"@{INSTANCE}"
    return "\n".join([
        *biased_device(corner, f"npn13G2 Nx={UNITS} at {i_c:.6g} A, corner {corner.name}",
                       i_c, DEVICE),
        "* Two-port, base and collector through the DC blocks",
        "Vbase   pb     0      DC 0 AC 1",
        f"Cbase   pb     b      {BLOCK:g}",
        "Vcoll   pc     0      DC 0 AC 0",
        f"Ccoll   pc     c      {BLOCK:g}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print v(c) v(b) i(vib) v(x1.t)",
        "print " + " ".join(f"{device}[{name}]" for name in
                            ("ic", "gm", "gpi", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep")),
        "print " + " ".join(f"{model}[{name}]" for name in
                            ("rbx", "re", "xrbx", "xre", "tnom", "cbeo", "cbco")),
        "",
        "* Base driven, collector shorted",
        f"ac lin 1 {F_LOW:g} {F_LOW:g}",
        "let y11_low = -i(vbase)",
        "let y21_low = -i(vcoll)",
        "print real(y11_low) imag(y11_low) real(y21_low) imag(y21_low)",
        f"ac lin 1 {F_RF:g} {F_RF:g}",
        "let y11_rf = -i(vbase)",
        "let y21_rf = -i(vcoll)",
        "print real(y11_rf) imag(y11_rf) real(y21_rf) imag(y21_rf)",
        f"ac dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
        "let h21 = mag(i(vcoll) / i(vbase))",
        "wrdata h21.txt h21",
        "",
        "* Collector driven, base shorted",
        "alter @vbase[acmag] = 0",
        "alter @vcoll[acmag] = 1",
        f"ac lin 1 {F_LOW:g} {F_LOW:g}",
        "let y12_low = -i(vbase)",
        "print real(y12_low) imag(y12_low)",
        ".endc",
        ".end",
        "",
    ])


def model_parameters(names: tuple, folder: Path, corner: devices.Corner | None = None) -> dict:
    """The unit's model parameters as ngspice evaluates them, before temperature scaling."""
    corner = corner or {entry.name: entry for entry in devices.corners()}[NOISE_CORNER]
    keys = [f"@{MODEL}[{name}]" for name in names]
    deck = "\n".join([
        *biased_device(corner, f"npn13G2 Nx={UNITS} model parameters, corner {corner.name}",
                       NOISE_CURRENT, DEVICE),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        "print " + " ".join(keys),
        ".endc",
        ".end",
        "",
    ])
    values = printed(run_deck(deck, folder), folder)
    return dict(zip(names, need(values, keys, folder)))


# --------------------------------------------------------------------------
# Small-signal readings
# --------------------------------------------------------------------------

def input_fit(y11_low: complex, y11_rf: complex, low: float, rf: float) -> tuple:
    """r, g and C of 1/Y11 = r + 1/(g + jwC), from Y11 at two frequencies.

    Re(1/Y11) alone holds the r_pi tail g/(g^2 + w^2 C^2), several times
    r_b + r_e at 2.44 GHz here; r is found where both frequencies give the
    same g. C holds C_mu, as the collector is shorted. Overlap and
    extrinsic base-collector charge pass through part of r_b or none of it,
    so r comes out below the model's r_bx + r_bi + r_e.
    """
    z_low, z_rf = 1 / y11_low, 1 / y11_rf

    def mismatch(r):
        return (1 / (z_rf - r)).real - (1 / (z_low - r)).real

    top = 0.999 * z_rf.real
    if not (mismatch(0.0) > 0.0 > mismatch(top)):
        raise CharacteriseError(f"Y11 at {low:g} and {rf:g} Hz does not fit r + 1/(g + jwC)")
    r = brentq(mismatch, 0.0, top, xtol=1e-12, rtol=1e-12)
    admittance = 1 / (z_low - r)
    return r, admittance.real, admittance.imag / (2 * math.pi * low)


def unity_crossing(frequencies, magnitudes) -> float:
    """First frequency where |h21| falls through 1, log-log interpolated."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    magnitudes = numpy.asarray(magnitudes, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != magnitudes.shape or len(frequencies) < 2:
        raise CharacteriseError("the |h21| sweep is not two equal columns")
    if not (numpy.all(numpy.isfinite(magnitudes)) and numpy.all(magnitudes > 0)
            and numpy.all(numpy.diff(frequencies) > 0) and frequencies[0] > 0):
        raise CharacteriseError("the |h21| sweep holds a bad value")
    if magnitudes[0] <= 1.0:
        raise CharacteriseError(f"|h21| is {magnitudes[0]:.3g} at {frequencies[0]:g} Hz, "
                                f"its unity crossing lies below the sweep")
    below = numpy.nonzero(magnitudes < 1.0)[0]
    if len(below) == 0:
        raise CharacteriseError(f"|h21| stays above 1 up to {frequencies[-1]:g} Hz")
    k = below[0]
    x0, x1 = math.log(frequencies[k - 1]), math.log(frequencies[k])
    y0, y1 = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
    return math.exp(x0 + (x1 - x0) * y0 / (y0 - y1))


def read_sweep(path: Path) -> tuple:
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise CharacteriseError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise CharacteriseError(f"{path} is not two columns")
    return data[:, 0], data[:, 1]


def characterise(corner: devices.Corner, i_c: float, folder: Path) -> dict:
    """One table row: the bias point, Y-derived figures and the model's own op values."""
    log = run_deck(bias_deck(corner, i_c), folder)
    values = printed(log, folder)
    device, model = f"@{INSTANCE}", f"@{MODEL}"

    v_c, v_b, i_b, dtemp = need(values, ["v(c)", "v(b)", "i(vib)", "v(x1.t)"], folder)
    ic, gm_model, gpi_model, gx, cbe, cbex, cbc, cbcx, cbep = need(
        values, [f"{device}[{name}]" for name in
                 ("ic", "gm", "gpi", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep")], folder)
    rbx, r_e, xrbx, xre, tnom, cbeo, cbco = need(
        values, [f"{model}[{name}]" for name in
                 ("rbx", "re", "xrbx", "xre", "tnom", "cbeo", "cbco")], folder)
    parts = need(values, ["real(y11_low)", "imag(y11_low)", "real(y21_low)", "imag(y21_low)",
                          "real(y11_rf)", "imag(y11_rf)", "real(y21_rf)", "imag(y21_rf)",
                          "real(y12_low)", "imag(y12_low)"], folder)
    y11_low, y21_low = complex(parts[0], parts[1]), complex(parts[2], parts[3])
    y11_rf, y21_rf = complex(parts[4], parts[5]), complex(parts[6], parts[7])
    y12_low = complex(parts[8], parts[9])

    if abs(ic / i_c - 1.0) > 1e-6:
        raise CharacteriseError(f"{folder}: the op gives I_C {ic:g} A for {i_c:g} A set")
    if abs(v_c / V_CE - 1.0) > 1e-3:
        raise CharacteriseError(f"{folder}: the op gives V_CE {v_c:g} V for {V_CE:g} V set")

    # Y-derived
    omega_low = 2 * math.pi * F_LOW
    c_in = y11_low.imag / omega_low
    c_mu = -y12_low.imag / omega_low
    r_be, g_pi, _ = input_fit(y11_low, y11_rf, F_LOW, F_RF)
    f_t = F_RF / (y11_rf / y21_rf).imag
    f_unity = unity_crossing(*read_sweep(folder / "h21.txt"))

    # Model readings, r_bx and r_e at the junction temperature
    ratio = (corner.temp + KELVIN + dtemp) / (tnom + KELVIN)
    c_pi_model = cbe + cbex + cbeo
    c_mu_model = cbc + cbcx + cbep + cbco
    r_be_model = rbx * ratio ** xrbx + 1 / gx + r_e * ratio ** xre

    return {
        "corner":        corner.name,
        "temp_c":        corner.temp,
        "ic_a":          ic,
        "ib_a":          i_b,
        "beta":          ic / i_b,
        "vbe_v":         v_b,
        "vce_v":         v_c,
        "dtemp_k":       dtemp,
        "gm_s":          y21_low.real,
        "gm_model_s":    gm_model,
        "gpi_s":         g_pi,
        "gpi_model_s":   gpi_model,
        "cpi_f":         c_in - c_mu,
        "cpi_model_f":   c_pi_model,
        "cmu_f":         c_mu,
        "cmu_model_f":   c_mu_model,
        "rin_ohm":       (1 / y11_rf).real,
        "rbe_ohm":       r_be,
        "rbe_model_ohm": r_be_model,
        "ft_hz":         f_t,
        "ft_model_hz":   gm_model / (2 * math.pi * (c_pi_model + c_mu_model)),
        "ft_unity_hz":   f_unity,
    }


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def run_folder(work: Path, corner: str, i_c: float) -> Path:
    return work / f"{corner}_{i_c * 1e6:07.1f}uA"


def table_rows(work: Path, corner_list: list | None = None) -> list:
    corner_list = corner_list or devices.corners()
    return [characterise(corner, i_c, run_folder(work, corner.name, i_c))
            for corner in corner_list for i_c in CURRENTS]


def format_row(row: dict) -> str:
    fields = [row["corner"]] + [f"{row[name]:.6g}" for name in devices.NUMBERS]
    return ",".join(fields)


def table_text(rows: list, version: str) -> str:
    lines = [
        "# npn13g2_nx10.csv  npn13G2 Nx=10 at V_CE = 0.55 V over I_C, every corner",
        "# Generated by `python3 -m brila.design.characterise`, not edited by hand.",
        f"# Kit ihp-sg13g2: $PDK_ROOT/ihp-sg13g2/{HBT_LIBRARY} sections hbt_typ, hbt_wcs, hbt_bcs,",
        f"# subcircuit npn13G2 Nx={UNITS}, self-heating on;",
        "# corners and .temp from signoff/tfd_lna.limits.toml.",
        f"# ngspice-{version} -b -n, one thread; I_C set by a DC servo, V_CE held at {V_CE:g} V.",
        f"# Y-derived columns from .ac at {F_LOW / 1e6:g} MHz and {F_RF / 1e9:g} GHz,",
        "# *_model_* columns are the model's own op values. rin_ohm is Re(1/Y11) at 2.44 GHz,",
        "# rbe_ohm the series part of 1/Y11 with the r_pi tail fitted out.",
        ",".join(devices.COLUMNS),
    ]
    lines += [format_row(row) for row in rows]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Noise factor against source resistance
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class NoiseSweep:
    frequency: float            # Hz
    temperature: float          # K, of the device and the source
    resistances: tuple          # ohm
    factors: tuple              # linear F at each resistance
    f_min: float                # least F over real R_S
    r_s_opt: float              # ohm
    f_min_complex: float        # least F over any source impedance
    z_s_opt: complex            # ohm


def noise_deck(corner: devices.Corner, i_c: float, frequency: float, resistances: tuple,
               reactance: tuple, body: str) -> str:
    """Source resistor noiseless, so the run gives the device's own input-referred noise."""
    values = " ".join(f"{value:.6g}" for value in resistances)
    r_reactive, l_reactive = reactance
    return "\n".join([
        *biased_device(corner, f"noise at {frequency:g} Hz, {i_c:.6g} A, corner {corner.name}",
                       i_c, body),
        "* Source, collector current through a 0 V sense into a CCVS",
        "Vsrc    src    0      DC 0 AC 1",
        f"Rsrc    src    x      {resistances[0]:.6g} noisy=0",
        f"Lsrc    x      y      {TRACE:g}",
        f"Cin     y      b      {BLOCK:g}",
        "Vsense  pc     0      DC 0",
        f"Ccoll   c      pc     {BLOCK:g}",
        "Hout    out    0      Vsense 1",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        f"foreach r {values}",
        "  alter rsrc resistance = $r",
        f"  noise v(out) vsrc lin 1 {frequency:.6g} {frequency:.6g}",
        "  echo \"source $r\"",
        "  print inoise_spectrum",
        "end",
        f"alter rsrc resistance = {r_reactive:.6g}",
        f"alter lsrc inductance = {l_reactive:.6g}",
        f"noise v(out) vsrc lin 1 {frequency:.6g} {frequency:.6g}",
        "echo \"source reactive\"",
        "print inoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def read_noise(log: str, folder: Path, count: int) -> list:
    densities = []
    expect = None
    for line in log.splitlines():
        if line.startswith("source "):
            if expect is not None:
                raise CharacteriseError(f"ngspice in {folder}: a noise run printed no result")
            expect = line.split()[1]
            continue
        match = VALUE.match(line)
        if match and match.group(1) == "inoise_spectrum":
            if expect is None:
                raise CharacteriseError(f"ngspice in {folder}: a noise result without its source")
            try:
                densities.append(float(match.group(2)))
            except ValueError:
                raise CharacteriseError(f"ngspice in {folder}: inoise_spectrum = {match.group(2)}") from None
            expect = None
    if expect is not None or len(densities) != count:
        raise CharacteriseError(f"ngspice in {folder} printed {len(densities)} noise results "
                                f"for {count} runs")
    if not all(math.isfinite(value) and value > 0 for value in densities):
        raise CharacteriseError(f"ngspice in {folder} printed a noise density that is not positive")
    return densities


def noise_parameters(impedances, powers, temperature: float) -> tuple:
    """F_min and the optimum source over real R_S and over any Z_S.

    The device's input-referred noise power from a source Z = R + jX is
    exactly A + C |Z|^2 + 2 R G_r + 2 X G_i, with A and C the powers of the
    input noise voltage and current and G their correlation. The four are
    fitted by least squares; a residual past NOISE_FIT_TOLERANCE means the
    runs disagree with a linear two-port and is refused.
    """
    impedances = numpy.asarray(impedances, dtype=complex)
    powers = numpy.asarray(powers, dtype=float)
    resistance, reactance = impedances.real, impedances.imag
    if numpy.all(reactance == reactance[0]):
        raise CharacteriseError("the noise runs hold no second source reactance")
    scale = float(numpy.median(numpy.abs(impedances)))
    design = numpy.column_stack([numpy.ones_like(resistance),
                                 numpy.abs(impedances / scale) ** 2,
                                 2 * resistance / scale, 2 * reactance / scale])
    solution, *_ = numpy.linalg.lstsq(design / powers[:, None], numpy.ones_like(powers), rcond=None)
    fitted = design @ solution
    residual = float(numpy.max(numpy.abs(fitted / powers - 1.0)))
    if residual > NOISE_FIT_TOLERANCE:
        raise CharacteriseError(f"noise powers miss the two-port form by {residual:.3g} relative")
    voltage = solution[0]
    current = solution[1] / scale ** 2
    correlation = complex(solution[2], solution[3]) / scale
    four_kt = 4 * BOLTZMANN * temperature
    if not (voltage > 0 and current > 0):
        raise CharacteriseError("fitted input noise voltage or current power is not positive")

    r_opt = math.sqrt(voltage / current)
    f_min = 1 + (2 * math.sqrt(voltage * current) + 2 * correlation.real) / four_kt
    x_opt = -correlation.imag / current
    r_squared = voltage / current - x_opt ** 2
    if r_squared <= 0:
        raise CharacteriseError("the fitted noise correlation leaves no real optimum source")
    r_opt_complex = math.sqrt(r_squared)
    f_min_complex = 1 + (2 * current * r_opt_complex + 2 * correlation.real) / four_kt
    return f_min, r_opt, f_min_complex, complex(r_opt_complex, x_opt)


def noise_factor(work: Path, resistances: tuple = NOISE_RESISTANCES, corner: str = NOISE_CORNER,
                 i_c: float = NOISE_CURRENT, frequency: float = F_RF, body: str = DEVICE) -> NoiseSweep:
    """F(R_S) = (input-referred noise power) / (4 k T R_S) of the bare device.

    The source resistor is noiseless in ngspice and its 4 k T R_S is added
    here, with T the corner's temperature. One more run puts a noiseless
    series inductor in the source for the complex optimum.
    """
    found = {entry.name: entry for entry in devices.corners()}
    if corner not in found:
        raise CharacteriseError(f"corner {corner!r} is not in {devices.LIMITS}")
    resistances = tuple(float(value) for value in resistances)
    if len(resistances) < 3 or not all(value > 0 and math.isfinite(value) for value in resistances):
        raise CharacteriseError("the noise sweep needs three or more positive resistances")

    omega = 2 * math.pi * frequency
    r_reactive = float(numpy.median(resistances))
    l_reactive = r_reactive / omega
    folder = Path(work) / f"noise_{corner}_{i_c * 1e6:07.1f}uA"
    log = run_deck(noise_deck(found[corner], i_c, frequency, resistances,
                              (r_reactive, l_reactive), body), folder)
    densities = read_noise(log, folder, len(resistances) + 1)

    # Source impedance seen by the device, including the DC block
    coupling = -1 / (omega * BLOCK)
    impedances = [complex(value, omega * TRACE + coupling) for value in resistances]
    impedances.append(complex(r_reactive, omega * l_reactive + coupling))
    powers = [density ** 2 for density in densities]

    temperature = found[corner].temp + KELVIN
    four_kt = 4 * BOLTZMANN * temperature
    factors = tuple(1 + power / (four_kt * value)
                    for power, value in zip(powers, resistances))
    f_min, r_opt, f_min_complex, z_opt = noise_parameters(impedances, powers, temperature)
    return NoiseSweep(frequency, temperature, resistances, factors,
                      f_min, r_opt, f_min_complex, z_opt)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brila.design.characterise")
    parser.add_argument("--out", type=Path, default=devices.TABLE)
    parser.add_argument("--work", type=Path, help="run folders kept here, else a temp folder")
    parser.add_argument("--noise", action="store_true", help="print the noise cross-check only")
    arguments = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="characterise_") as scratch:
            work = arguments.work or Path(scratch)
            if arguments.noise:
                sweep = noise_factor(work)
                print(f"noise at {sweep.frequency:g} Hz, {NOISE_CURRENT:g} A, corner {NOISE_CORNER}")
                for value, factor in zip(sweep.resistances, sweep.factors):
                    print(f"  R_S {value:10.4g} ohm   F {factor:.5f}")
                print(f"  F_min {sweep.f_min:.5f} at R_S {sweep.r_s_opt:.4g} ohm (real source)")
                print(f"  F_min {sweep.f_min_complex:.5f} at Z_S {sweep.z_s_opt.real:.4g} "
                      f"{sweep.z_s_opt.imag:+.4g}j ohm (any source)")
                return 0
            rows = table_rows(work)
            arguments.out.write_text(table_text(rows, ngspice_version()))
    except (CharacteriseError, devices.CornerError, tech.KitError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
