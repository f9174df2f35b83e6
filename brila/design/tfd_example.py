# ==========================================================================
# tfd_example.py  the TFD paper's numbers recomputed
# ==========================================================================
import math
import sys
from dataclasses import dataclass

from brila.design import tfd

# --------------------------------------------------------------------------
# Values the paper states
# --------------------------------------------------------------------------

SOURCE          = 50.0          # ohm
FREQUENCY       = 2.4e9         # Hz, Section 5
C_PI            = 1.56e-12      # F, the TFD device at its optimum point
BETA            = 105.0
DENSITY         = 0.15e9        # A/m2, J_C
UNIT_AREA       = 0.4e-6 * 5e-6 # m2, one 0.4 x 5 um emitter
TFD_UNITS       = 24
ID_UNITS        = 20
L1              = 1.95e-9       # H
L2              = 4.7e-9        # H
K               = 0.9
TURNS           = 1.4
L_B             = 2.2e-9        # H
L_E             = 0.36e-9       # H
BOND_WIRE       = 1.0e-9        # H

TFD_TABLE = {"g_m": 0.3, "f_t": 28.5e9, "gain_db": 15.6, "r_opt": 59.8, "nf_db": 1.12}
ID_TABLE  = {"g_m": 0.3, "f_t": 29.6e9, "gain_db": 15.8, "r_opt": 59.3, "nf_db": 1.0}
SIMULATED = {"tfd_r_opt": 60.0, "tfd_nf_db": 1.25, "tfd_g_m": 0.29, "tfd_f_t": 24e9}

# No junction temperature is given, so V_T is taken at 27 degC.
CELSIUS = 27.0


@dataclass(frozen=True)
class Row:
    key:        str
    quantity:   str
    unit:       str
    stated:     float
    recomputed: float
    cause:      str

    @property
    def difference(self):
        """Recomputed less stated, in dB for a figure in dB, else relative."""
        if self.stated is None:
            return None
        if self.unit == "dB" or self.stated == 0:
            return self.recomputed - self.stated
        return self.recomputed / self.stated - 1

    def difference_text(self):
        difference = self.difference
        if difference is None:
            return "-"
        if self.unit == "dB":
            return f"{difference:+.2f} dB"
        if self.stated == 0:
            return f"{difference:+.3g} {self.unit}"
        return f"{100 * difference:+.1f} %"


# --------------------------------------------------------------------------
# Back-solved r_EF
# --------------------------------------------------------------------------

def resistance_for_optimum(r_opt, g_m, beta, frequency, f_t, equation):
    """r_EF that makes Eq. 18 or Eq. 19 give the stated R_S,opt, by bisection."""
    function = {18: tfd.optimum_source_resistance,
                19: tfd.optimum_source_resistance_simple}[equation]
    low, high = 0.0, 1000.0
    if not function(g_m, beta, frequency, f_t, low) < r_opt < function(g_m, beta, frequency, f_t, high):
        raise ValueError(f"no r_EF of 0 to {high} ohm gives R_S,opt = {r_opt} ohm")
    for _ in range(200):
        middle = (low + high) / 2
        if function(g_m, beta, frequency, f_t, middle) < r_opt:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def resistance_for_transconductance(g_m_opt, frequency, c_pi, beta):
    """r_EF that makes Eq. 22 settle at the stated g_m,opt."""
    start = tfd.start_transconductance(frequency, c_pi, beta)
    if g_m_opt <= start:
        raise ValueError(f"g_m,opt {g_m_opt} S lies below the start value {start} S of Eq. 23")
    return 1 / (g_m_opt * (g_m_opt / start - 1))


# --------------------------------------------------------------------------
# Section 2
# --------------------------------------------------------------------------

def section_two():
    rows = []
    for f_t, stated, key in ((150e9, 0.05e-9, "id_le_150"), (100e9, 0.075e-9, "id_le_100")):
        value = tfd.degeneration_for_match(SOURCE, f_t)
        rows.append(Row(key, f"ID L_E for 50 ohm at f_T {f_t / 1e9:.0f} GHz", "nH",
                        stated * 1e9, value * 1e9,
                        "rounded in the text; R_S / omega_T gives the recomputed value"))
    value = tfd.primary_for_match(SOURCE, 100e9, 0.9)
    rows.append(Row("tfd_l1_100", "TFD L1 for 50 ohm at f_T 100 GHz, k 0.9 (Eq. 5)", "nH",
                    0.39, value * 1e9,
                    "0.39 nH is about the text's 0.075 nH over (1 - k^2), 0.395 nH, so it "
                    "carries the same shortfall"))
    return rows


# --------------------------------------------------------------------------
# Section 5
# --------------------------------------------------------------------------

def section_five():
    rows = []
    v_t = tfd.thermal_voltage(CELSIUS)
    omega = tfd.angular(FREQUENCY)

    # Bias from J_C and the emitter areas
    current = DENSITY * UNIT_AREA * TFD_UNITS
    g_m = current / v_t
    rows.append(Row("tfd_g_m", "TFD g_m = J_C A_E / V_T", "S", TFD_TABLE["g_m"], g_m,
                    "Table 3 gives one figure; 7.2 mA at V_T of 27 degC gives 0.279 S"))
    f_t = g_m / (2 * math.pi * C_PI)
    rows.append(Row("tfd_f_t", "TFD f_T = g_m / (2 pi C_pi)", "GHz", TFD_TABLE["f_t"] / 1e9,
                    f_t / 1e9, "agrees, g_m from J_C A_E"))
    id_current = DENSITY * UNIT_AREA * ID_UNITS
    id_g_m = id_current / v_t
    rows.append(Row("id_g_m", "ID g_m = J_C A_E / V_T", "S", ID_TABLE["g_m"], id_g_m,
                    "Table 1 prints mS for S and repeats the TFD's 0.3; at the same J_C the "
                    "smaller ID device gives 0.23 S"))
    id_c_pi = C_PI * ID_UNITS / TFD_UNITS
    id_f_t = id_g_m / (2 * math.pi * id_c_pi)
    rows.append(Row("id_f_t", "ID f_T with C_pi scaled by area", "GHz", ID_TABLE["f_t"] / 1e9,
                    id_f_t / 1e9, "the paper gives C_pi for one device only; scaled by area "
                    "the ID device has the TFD's f_T"))

    # Power gain, Eq. 10, at the tables' f_T
    for table, name, key in ((TFD_TABLE, "TFD", "tfd_gain"), (ID_TABLE, "ID", "id_gain")):
        gain = tfd.decibels(tfd.matched_power_gain(FREQUENCY, table["f_t"]))
        rows.append(Row(key, f"{name} PG, Eq. 10 at the table's f_T", "dB", table["gain_db"],
                        gain, "Eq. 10 at 28.5 GHz gives 15.5 dB; 15.6 dB needs 28.9 GHz"
                        if name == "TFD" else "agrees"))

    # Noise, with r_EF back-solved from the tables' R_S,opt
    for table, name in ((TFD_TABLE, "tfd"), (ID_TABLE, "id")):
        r_simple = resistance_for_optimum(table["r_opt"], table["g_m"], BETA, FREQUENCY,
                                          table["f_t"], 19)
        r_full = resistance_for_optimum(table["r_opt"], table["g_m"], BETA, FREQUENCY,
                                        table["f_t"], 18)
        rows.append(Row(f"{name}_r_ef_19", f"{name.upper()} r_EF from R_S,opt by Eq. 19",
                        "ohm", None, r_simple, "not given in the paper; back-solved"))
        rows.append(Row(f"{name}_r_ef_18", f"{name.upper()} r_EF from R_S,opt by Eq. 18",
                        "ohm", None, r_full, "not given in the paper; back-solved"))
        simple = tfd.noise_figure_db(tfd.optimum_noise_factor_simple(
            table["g_m"], BETA, FREQUENCY, table["f_t"], r_simple))
        full = tfd.noise_figure_db(tfd.optimum_noise_factor(
            table["g_m"], BETA, FREQUENCY, table["f_t"], r_full))
        rows.append(Row(f"{name}_nf_21", f"{name.upper()} NF_opt, Eq. 21 with Eq. 19's r_EF",
                        "dB", table["nf_db"], simple,
                        "agrees" if name == "tfd" else
                        "0.09 dB over Table 1 with the same equations as the TFD column"))
        rows.append(Row(f"{name}_nf_20", f"{name.upper()} NF_opt, Eq. 20 with Eq. 18's r_EF",
                        "dB", table["nf_db"], full,
                        "Eq. 20 keeps alpha delta and (1 + alpha)^2 / beta_F, which the "
                        "tables' figures do not carry"))

    # Optimum bias, Eq. 22 to 26, for the TFD device
    r_ef = resistance_for_optimum(TFD_TABLE["r_opt"], TFD_TABLE["g_m"], BETA, FREQUENCY,
                                  TFD_TABLE["f_t"], 19)
    start = tfd.start_transconductance(FREQUENCY, C_PI, BETA)
    rows.append(Row("g_start", "g_m,opt,start, Eq. 23", "S", None, start,
                    "no value stated; the paper takes it only as the start of Eq. 22"))
    optimum, _ = tfd.optimum_transconductance(FREQUENCY, C_PI, BETA, r_ef)
    rows.append(Row("g_opt", "g_m,opt, Eq. 22 from Eq. 23, C_pi held", "S", TFD_TABLE["g_m"],
                    optimum, "C_pi is held at 1.56 pF and r_EF is back-solved; Eq. 22 gives "
                    "0.3 S only with r_EF of 13.6 ohm"))
    rows.append(Row("r_ef_22", "r_EF that makes Eq. 22 settle at 0.3 S", "ohm", None,
                    resistance_for_transconductance(TFD_TABLE["g_m"], FREQUENCY, C_PI, BETA),
                    "twice the r_EF that R_S,opt implies, so the tables' point is not the "
                    "optimum of Eq. 22"))
    rows.append(Row("r_min_printed", "R_S,opt,min, Eq. 24 as printed", "ohm",
                    SIMULATED["tfd_r_opt"],
                    tfd.minimum_source_resistance_as_printed(TFD_TABLE["g_m"], BETA, r_ef),
                    "garbled in the text; sqrt(1 / beta_F) must read sqrt(beta_F (1 + alpha))"))
    rows.append(Row("r_min", "R_S,opt,min, Eq. 24 read as sqrt(beta_F (1 + alpha)) / g_m",
                    "ohm", SIMULATED["tfd_r_opt"],
                    tfd.minimum_source_resistance(TFD_TABLE["g_m"], BETA, r_ef), "agrees"))
    rows.append(Row("nf_min_25", "NF_opt,min, Eq. 25", "dB", TFD_TABLE["nf_db"],
                    tfd.noise_figure_db(tfd.minimum_noise_factor(TFD_TABLE["g_m"], BETA, r_ef)),
                    "Eq. 25 keeps the alpha (1 + 2 alpha) / (beta_F (1 + alpha)) term that "
                    "Eq. 26 drops; it lands on the simulated 1.25 dB of Table 4"))
    rows.append(Row("nf_min_26", "NF_opt,min, Eq. 26", "dB", TFD_TABLE["nf_db"],
                    tfd.noise_figure_db(tfd.minimum_noise_factor_simple(
                        TFD_TABLE["g_m"], BETA, r_ef)), "agrees"))

    # Transformer and match of the TFD stage
    n = tfd.turns_ratio(L1, L2, K)
    rows.append(Row("turns", "n = k sqrt(L2 / L1)", "", TURNS, n, "agrees"))
    impedance = tfd.input_impedance_simple(FREQUENCY, TFD_TABLE["f_t"], TFD_TABLE["g_m"], L1, L2, K)
    rows.append(Row("tfd_re", "TFD Re[Zin], Eq. 5 at the table's f_T", "ohm", SOURCE,
                    impedance.real, "L1 of 1.95 nH gives 50 ohm only at an f_T of 21.5 GHz; "
                    "the likely cause is C_mu and the parasitics that the simulated 24 GHz "
                    "of Table 4 carries"))
    rows.append(Row("tfd_f_t_match", "f_T at which L1 1.95 nH, k 0.9 give 50 ohm", "GHz",
                    TFD_TABLE["f_t"] / 1e9,
                    SOURCE / (2 * math.pi * (1 - K * K) * L1) / 1e9,
                    "below the simulated 24 GHz of Table 4 too"))
    rows.append(Row("tfd_factor", "k^2 / n that Eq. 6 asks, against the stated k and n", "",
                    K * K / TURNS,
                    tfd.factor_for_match(TFD_TABLE["g_m"], FREQUENCY, TFD_TABLE["f_t"], SOURCE),
                    "the stated transformer gives less feedback than Eq. 6 asks, and the "
                    "bond wire cancels the rest of Im[Zin]"))
    remainder = impedance.imag + omega * BOND_WIRE
    rows.append(Row("tfd_im", "TFD Im[Zin] with the 1 nH bond wire", "ohm", 0.0, remainder,
                    "Eq. 4 leaves -11.1 ohm, and the bond wire's 15.1 ohm overshoots it"))

    # Match of the ID stage with its series inductors
    id_re = 2 * math.pi * ID_TABLE["f_t"] * L_E
    rows.append(Row("id_re", "ID Re[Zin] = omega_T L_E at the table's f_T", "ohm", SOURCE,
                    id_re, "as the TFD column: 50 ohm needs an f_T of 22.1 GHz"))
    id_im = omega * (L_B + L_E + BOND_WIRE) - 1 / (omega * id_c_pi)
    rows.append(Row("id_im", "ID Im[Zin] with L_B, L_E, the bond wire and C_pi by area", "ohm",
                    0.0, id_im, "resonant within 3 ohm only with C_pi scaled to 1.30 pF"))
    return rows


def rows():
    return section_two() + section_five()


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def _number(value):
    return "-" if value is None else f"{value:.4g}"


def main(arguments=None):
    print(f"{'key':<16} {'unit':<5} {'stated':>9} {'recomputed':>11} {'difference':>10}  quantity")
    for row in rows():
        print(f"{row.key:<16} {row.unit:<5} {_number(row.stated):>9} "
              f"{_number(row.recomputed):>11} {row.difference_text():>10}  {row.quantity}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
