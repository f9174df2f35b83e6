# ==========================================================================
# devices.py  reader of the npn13G2 device table
# ==========================================================================
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "tfd_lna.limits.toml"
TABLE  = Path(__file__).with_name("npn13g2_nx10.csv")

HBT_SECTIONS = ("typ", "wcs", "bcs")

# Table columns in file order, SI units
COLUMNS = (
    "corner", "temp_c", "ic_a", "ib_a", "beta", "vbe_v", "vce_v", "dtemp_k",
    "gm_s", "gm_model_s", "gpi_s", "gpi_model_s",
    "cpi_f", "cpi_model_f", "cmu_f", "cmu_model_f",
    "rin_ohm", "rbe_ohm", "rbe_model_ohm",
    "ft_hz", "ft_model_hz", "ft_unity_hz",
)
SIGNED  = ("temp_c",)
NUMBERS = tuple(name for name in COLUMNS if name != "corner")


class CornerError(ValueError):
    """The limits file does not give a usable corner list."""


class DeviceTableError(ValueError):
    """The device table is missing, garbled, or does not hold the point asked for."""


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    temp: float


@dataclass(frozen=True)
class DeviceTable:
    path: Path
    corners: dict               # corner name -> {column: array sorted by ic_a}


# --------------------------------------------------------------------------
# Corners from the limits file
# --------------------------------------------------------------------------

def corners(path: Path = LIMITS) -> list:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} holds no [[corner]] table")
    found = []
    for number, entry in enumerate(entries, start=1):
        missing = [key for key in ("name", "hbt", "temp") if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {number} lacks {', '.join(missing)}")
        name, hbt, temp = entry["name"], entry["hbt"], entry["temp"]
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: corner {number} has no usable name")
        if hbt not in HBT_SECTIONS:
            raise CornerError(f"{path}: corner {name} names HBT section {hbt!r}, "
                              f"not one of {', '.join(HBT_SECTIONS)}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise CornerError(f"{path}: corner {name} has temperature {temp!r}")
        found.append(Corner(name, hbt, float(temp)))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise CornerError(f"{path}: a corner name appears twice")
    return found


# --------------------------------------------------------------------------
# Reading the table
# --------------------------------------------------------------------------

def _header(lines: list, path: Path) -> tuple:
    for number, line in lines:
        if line.startswith("#"):
            continue
        names = [name.strip() for name in line.split(",")]
        missing = [name for name in COLUMNS if name not in names]
        unknown = [name for name in names if name not in COLUMNS]
        if unknown:
            raise DeviceTableError(f"{path}:{number}: unknown column {', '.join(unknown)}")
        if missing:
            raise DeviceTableError(f"{path}:{number}: missing column {', '.join(missing)}")
        if len(set(names)) != len(names):
            raise DeviceTableError(f"{path}:{number}: a column appears twice")
        return number, names
    raise DeviceTableError(f"{path} is empty")


def _value(text: str, column: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DeviceTableError(f"{where}: {column} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DeviceTableError(f"{where}: {column} is {text!r}, not finite")
    if column not in SIGNED and value <= 0.0:
        raise DeviceTableError(f"{where}: {column} is {text!r}, must be positive")
    return value


def load(path: Path = TABLE, limits: Path = LIMITS) -> DeviceTable:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DeviceTableError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeviceTableError(f"{path}: {error}") from None

    lines = list(enumerate(text.splitlines(), start=1))
    header_line, names = _header(lines, path)

    rows = {}
    for number, line in lines:
        if number <= header_line:
            continue
        where = f"{path}:{number}"
        if line.startswith("#"):
            raise DeviceTableError(f"{where}: comment line after the header")
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(names):
            raise DeviceTableError(f"{where}: {len(fields)} fields, the header has {len(names)}")
        record = dict(zip(names, fields))
        corner = record["corner"]
        if not corner:
            raise DeviceTableError(f"{where}: empty corner name")
        values = {column: _value(record[column], column, where) for column in NUMBERS}
        rows.setdefault(corner, []).append(values)
    if not rows:
        raise DeviceTableError(f"{path} holds no rows")

    try:
        expected = {corner.name: corner for corner in corners(limits)}
    except CornerError as error:
        raise DeviceTableError(f"{path}: corner list unreadable: {error}") from None
    unknown = sorted(set(rows) - set(expected))
    missing = [name for name in expected if name not in rows]
    if unknown:
        raise DeviceTableError(f"{path}: unknown corner {', '.join(unknown)}")
    if missing:
        raise DeviceTableError(f"{path}: corner {', '.join(missing)} missing")

    table = {}
    for name in expected:
        records = sorted(rows[name], key=lambda values: values["ic_a"])
        currents = [values["ic_a"] for values in records]
        if len(records) < 2:
            raise DeviceTableError(f"{path}: corner {name} holds {len(records)} current, needs two or more")
        if any(second <= first for first, second in zip(currents, currents[1:])):
            raise DeviceTableError(f"{path}: corner {name} repeats a current")
        if any(values["temp_c"] != expected[name].temp for values in records):
            raise DeviceTableError(f"{path}: corner {name} is not at {expected[name].temp:g} degC "
                                   f"as the limits file says")
        columns = {}
        for column in NUMBERS:
            array = numpy.array([values[column] for values in records])
            array.flags.writeable = False
            columns[column] = array
        table[name] = columns

    # Every corner on the grid of the fullest one
    fullest = max(table, key=lambda name: len(table[name]["ic_a"]))
    grid = table[fullest]["ic_a"]
    for name, columns in table.items():
        currents = columns["ic_a"]
        if len(currents) < len(grid):
            raise DeviceTableError(f"{path}: corner {name} lacks currents that corner {fullest} holds")
        if not numpy.allclose(currents, grid, rtol=1e-9, atol=0.0):
            raise DeviceTableError(f"{path}: corners {name} and {fullest} hold different currents")
    return DeviceTable(path, table)


# --------------------------------------------------------------------------
# Interpolation in log I_C
# --------------------------------------------------------------------------

def at(table: DeviceTable, corner: str, i_c: float) -> dict:
    if corner not in table.corners:
        raise DeviceTableError(f"corner {corner!r} is not in {table.path}")
    columns = table.corners[corner]
    currents = columns["ic_a"]
    low, high = currents[0], currents[-1]
    try:
        current = float(i_c)
    except (TypeError, ValueError):
        raise DeviceTableError(f"I_C {i_c!r} is not a number") from None
    if not (math.isfinite(current) and low <= current <= high):
        raise DeviceTableError(f"I_C {i_c!r} A is outside {low:g} to {high:g} A of corner {corner}")
    position = math.log(current)
    logs = numpy.log(currents)
    figures = {"corner": corner}
    for column in NUMBERS:
        figures[column] = float(numpy.interp(position, logs, columns[column]))
    figures["ic_a"] = current
    return figures
