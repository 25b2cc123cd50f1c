import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

HEADER = "kind,code,value"
TARGET_MHZ = 4488.0

CAP_CODES = range(8)
TAIL_CODES = range(16)

# plausible tester readings
FREQUENCY_RANGE_MHZ = (1000.0, 10000.0)
CURRENT_RANGE_MA = (0.0, 50.0)

KINDS = {
    "cap": (CAP_CODES, FREQUENCY_RANGE_MHZ, "MHz"),
    "tail": (TAIL_CODES, CURRENT_RANGE_MA, "mA"),
}

# code order: frequency falls as the capacitor code rises, current rises with the tail code
# a step against that order is accepted up to the tester's repeatability, far under one
# code's step (about 90 MHz and 0.13 mA)
ORDER = {"cap": -1, "tail": 1}
ORDER_TOLERANCE = {"cap": 2.0, "tail": 0.02}

CODE_PATTERN = re.compile(r"[0-9]+")


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    kind: str
    code: int
    value: float
    text: str
    line: int | None = None

    def name(self):
        place = f" on line {self.line}" if self.line is not None else ""
        return f"{self.kind} code {self.code} ({self.text!r}{place})"


@dataclass(frozen=True)
class TrimResult:
    cap_code: int
    tail_code: int
    frequency_mhz: float
    current_ma: float


def _describe(text, line):
    place = f" on line {line}" if line is not None else ""
    return f"reading {text!r}{place}"


def _parse_code(raw, text, line):
    if isinstance(raw, bool):
        raise TrimError(f"{_describe(text, line)}: code {raw!r} is not an integer")
    if isinstance(raw, str):
        if not CODE_PATTERN.fullmatch(raw.strip()):
            raise TrimError(f"{_describe(text, line)}: code {raw!r} is not an integer")
        return int(raw.strip())
    if isinstance(raw, numbers.Integral):
        return int(raw)
    raise TrimError(f"{_describe(text, line)}: code {raw!r} is not an integer")


def _parse_value(raw, prefix):
    if isinstance(raw, bool):
        raise TrimError(f"{prefix}: value {raw!r} is not numeric")
    if isinstance(raw, str):
        stripped = raw.strip()
        # float() also takes "1_000" and surrounding blanks
        if not stripped or "_" in stripped:
            raise TrimError(f"{prefix}: value {raw!r} is not numeric")
        try:
            number = float(stripped)
        except ValueError:
            raise TrimError(f"{prefix}: value {raw!r} is not numeric") from None
    elif isinstance(raw, numbers.Real):
        number = float(raw)
    else:
        raise TrimError(f"{prefix}: value {raw!r} is not numeric")
    if not math.isfinite(number):
        raise TrimError(f"{prefix}: value {raw!r} is not finite")
    return number


def make_reading(kind, code, value, text=None, line=None):
    """Check one (kind, code, value) reading and return it as a Reading."""
    if text is None:
        text = f"{kind},{code},{value}"
    if not isinstance(kind, str) or kind.strip() not in KINDS:
        raise TrimError(f"{_describe(text, line)}: unknown kind {kind!r}")
    kind = kind.strip()
    codes, (low, high), unit = KINDS[kind]

    code = _parse_code(code, text, line)
    if code not in codes:
        raise TrimError(
            f"{_describe(text, line)}: {kind} code {code} is outside "
            f"{codes.start} to {codes.stop - 1}"
        )

    prefix = f"{_describe(text, line)}, {kind} code {code}"
    number = _parse_value(value, prefix)
    if not low <= number <= high:
        raise TrimError(f"{prefix}: {number:g} {unit} is outside {low:g} to {high:g} {unit}")
    return Reading(kind, code, number, text, line)


def read_readings(text):
    """Parse the tester's CSV text into a list of Readings."""
    readings = []
    header_seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if not header_seen:
            if stripped.lstrip("\ufeff") != HEADER:
                raise TrimError(f"line {number}: header {stripped!r} is not {HEADER!r}")
            header_seen = True
            continue
        fields = stripped.split(",")
        if len(fields) != 3:
            raise TrimError(f"{_describe(stripped, number)}: expected 3 fields, found {len(fields)}")
        readings.append(make_reading(*fields, text=stripped, line=number))
    if not header_seen:
        raise TrimError(f"readings are empty: no {HEADER!r} header")
    return readings


def _collect(readings):
    tables = {kind: {} for kind in KINDS}
    for item in readings:
        if not isinstance(item, Reading):
            try:
                kind, code, value = item
            except (TypeError, ValueError):
                raise TrimError(f"reading {item!r} is not a (kind, code, value) triple") from None
            item = make_reading(kind, code, value)
        table = tables[item.kind]
        if item.code in table:
            raise TrimError(
                f"repeated reading: {item.name()}, first given as {table[item.code].name()}"
            )
        table[item.code] = item

    for kind, (codes, _, _) in KINDS.items():
        for code in codes:
            if code not in tables[kind]:
                raise TrimError(f"missing reading: {kind} code {code}")
    for kind in KINDS:
        _check_order(kind, tables[kind])
    return tables


def _check_order(kind, table):
    """Refuse a reading that steps against its codes' order by more than the tolerance."""
    unit = KINDS[kind][2]
    codes = sorted(table)
    for lower, higher in zip(codes, codes[1:]):
        step = ORDER[kind] * (table[higher].value - table[lower].value)
        if step < -ORDER_TOLERANCE[kind]:
            direction = "fall" if ORDER[kind] < 0 else "rise"
            raise TrimError(
                f"reading out of order: {table[higher].name()} against {table[lower].name()}; "
                f"{kind} readings must {direction} with the code, within {ORDER_TOLERANCE[kind]:g} {unit}"
            )


def _check_target(name, value, low, high, unit):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} {value!r} is not numeric") from None
    if not math.isfinite(number) or not low < number <= high:
        raise TrimError(f"{name} {value!r} is outside {low:g} to {high:g} {unit}")
    return number


def pick_cap_code(frequencies, target_mhz=TARGET_MHZ):
    """Return the capacitor code whose reading is nearest target_mhz, ties to the lower code."""
    best = None
    for code in sorted(frequencies):
        distance = abs(frequencies[code] - target_mhz)
        if best is None or distance < best[1]:
            best = (code, distance)
    return best[0]


def pick_tail_code(currents, target_ma):
    """Return the lowest tail code whose current reaches target_ma, or None."""
    for code in sorted(currents):
        if currents[code] >= target_ma:
            return code
    return None


def choose_codes(readings, target_ma, target_mhz=TARGET_MHZ):
    """Return the trimmed codes for readings given as (kind, code, value) triples."""
    target_ma = _check_target("target current", target_ma, *CURRENT_RANGE_MA, "mA")
    target_mhz = _check_target("target frequency", target_mhz, *FREQUENCY_RANGE_MHZ, "MHz")
    tables = _collect(readings)

    frequencies = {code: item.value for code, item in tables["cap"].items()}
    currents = {code: item.value for code, item in tables["tail"].items()}
    cap_code = pick_cap_code(frequencies, target_mhz)
    tail_code = pick_tail_code(currents, target_ma)
    if tail_code is None:
        highest = max(tables["tail"].values(), key=lambda item: item.value)
        raise TrimError(
            f"no tail code reaches {target_ma:g} mA; the highest current is {highest.name()}"
        )
    return TrimResult(cap_code, tail_code, frequencies[cap_code], currents[tail_code])


def choose_codes_from_text(text, target_ma, target_mhz=TARGET_MHZ):
    """Return the trimmed codes for readings given as CSV text."""
    return choose_codes(read_readings(text), target_ma, target_mhz)


def choose_codes_from_file(path, target_ma, target_mhz=TARGET_MHZ):
    """Return the trimmed codes for a CSV file of readings."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None
    return choose_codes_from_text(text, target_ma, target_mhz)
