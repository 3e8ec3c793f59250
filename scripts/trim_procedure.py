"""Production trim of the DAC gain: estimate a code from three readings, then keep the best neighbour.

A reading is the differential residue of one conversion at a given trim code, with the
stage's own digit. The model of the stage is res = offset + input_gain * vin - dac_gain * D * VDAC,
so three inputs that fall in the three codes give all three terms. Their spacing is
uneven so that a linear error in the input path cannot hide as a DAC error.
"""

import math

from stage_wave import ideal_digit

CODES = range(8)
PROBE_INPUTS = (-0.31, 0.06, 0.33)  # one in each code, gaps of 0.37 V and 0.27 V
START_CODES = (3, 4)
STEP_RANGE = (2e-4, 1e-2)  # plausible DAC-gain change per code
RAMP = tuple(-0.48 + 0.12 * index for index in range(9))
READINGS_COLUMNS = ("code", "vin", "digit", "residue")
SAME_INPUT = 0.005  # a sampled input lies within this of the wanted one


class TrimError(RuntimeError):
    pass


def check_reading(vin, digit, res, vdac):
    for name, value in (("input", vin), ("residue", res)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{name} reading {value!r} is not a number")
    if digit not in (-1, 0, 1):
        raise TrimError(f"digit {digit!r} is not -1, 0 or +1")
    if abs(res) > 2 * vdac:
        raise TrimError(f"residue {res:+.4f} V is beyond any valid output")


def fit(readings, vdac):
    """Offset, input gain and DAC gain from three readings in three different codes."""
    if len(readings) != 3:
        raise TrimError(f"the fit takes three readings, got {len(readings)}")
    for vin, digit, res in readings:
        check_reading(vin, digit, res, vdac)
    if sorted(digit for _, digit, _ in readings) != [-1, 0, 1]:
        raise TrimError("the three readings do not cover the codes -1, 0 and +1")
    rows = [(1.0, vin, -digit * vdac, res) for vin, digit, res in readings]
    determinant = _det3([row[:3] for row in rows])
    if abs(determinant) < 1e-6 * vdac:
        raise TrimError("the readings do not separate offset, input gain and DAC gain")
    solution = []
    for column in range(3):
        matrix = [list(row[:3]) for row in rows]
        for row, source in zip(matrix, rows):
            row[column] = source[3]
        solution.append(_det3(matrix) / determinant)
    return tuple(solution)


def _det3(m):
    return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))


def predicted_error(terms, vdac, ramp=RAMP):
    """Largest residue error on the ramp after offset removal, in volts, from fitted terms."""
    _, input_gain, dac_gain = terms
    errors = []
    for vin in ramp:
        digit = ideal_digit(vin, vdac)
        errors.append((input_gain - 2) * vin - (dac_gain - 1) * digit * vdac)
    return (max(errors) - min(errors)) / 2


def choose(read, vdac):
    """Trim code for one part.

    read(code, inputs) returns one (vin, digit, residue) reading for each input.
    """
    terms = {}

    def measure(code):
        if code not in terms:
            readings = read(code, PROBE_INPUTS)
            if readings is None or len(readings) != len(PROBE_INPUTS):
                raise TrimError(f"code {code}: expected {len(PROBE_INPUTS)} readings")
            terms[code] = fit(list(readings), vdac)
        return terms[code]

    low, high = START_CODES
    offset_low, input_low, dac_low = measure(low)
    offset_high, input_high, dac_high = measure(high)
    step = (dac_high - dac_low) / (high - low)
    if not STEP_RANGE[0] <= step <= STEP_RANGE[1]:
        raise TrimError(f"DAC gain moves {step:+.2e} a code, outside {STEP_RANGE}")

    # The estimate minimises the predicted ramp error, not the DAC-gain error alone, because
    # an input-gain error moves the best DAC gain away from 1.
    offset, input_gain = (offset_low + offset_high) / 2, (input_low + input_high) / 2

    def model(code):
        return offset, input_gain, dac_low + step * (code - low)

    estimate = min(CODES, key=lambda code: (predicted_error(model(code), vdac), code))
    candidates = [code for code in (estimate - 1, estimate, estimate + 1) if code in CODES]
    scored = [(predicted_error(measure(code), vdac), code) for code in candidates]
    return min(scored)[1], {code: terms[code] for code in sorted(terms)}


def residue_error(readings, vdac):
    """Largest error of (vin, digit, residue) readings against 2 Vin - D VDAC after offset removal."""
    if not readings:
        raise TrimError("no readings")
    errors = []
    for vin, digit, res in readings:
        check_reading(vin, digit, res, vdac)
        errors.append(res - (2 * vin - digit * vdac))
    return (max(errors) - min(errors)) / 2


def best_code(errors):
    """The code with the smallest error; errors maps each code to its figure."""
    missing = [code for code in CODES if code not in errors]
    if missing:
        raise TrimError(f"no figure for code {missing[0]}")
    for code, value in errors.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise TrimError(f"code {code}: error {value!r} is not a figure")
    return min(CODES, key=lambda code: (errors[code], code))


def write_readings(path, runs, comments):
    """Write a readings file; runs maps each code to its (vin, digit, residue) readings."""
    with open(path, "w") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        handle.write(",".join(READINGS_COLUMNS) + "\n")
        for code in sorted(runs):
            for vin, digit, res in runs[code]:
                handle.write(f"{code},{float(vin)!r},{digit},{float(res)!r}\n")


def load_readings(path, vdac):
    """Readings of a file by code, in the file's order."""
    try:
        handle = open(path)
    except OSError as error:
        raise TrimError(f"cannot read the readings: {error}") from None
    table = {}
    header = False
    with handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            where = f"{path}:{number}"
            fields = [field.strip() for field in text.split(",")]
            if not header:
                if tuple(fields) != READINGS_COLUMNS:
                    raise TrimError(f"{where}: header {text!r}, expected {','.join(READINGS_COLUMNS)}")
                header = True
                continue
            if len(fields) != len(READINGS_COLUMNS):
                raise TrimError(f"{where}: {len(fields)} columns, expected {len(READINGS_COLUMNS)}")
            code, vin, digit, res = _parse(fields, where)
            try:
                check_reading(vin, digit, res, vdac)
            except TrimError as error:
                raise TrimError(f"{where}: {error}") from None

            # Readings closer than two match widths count as one input, so that a wanted
            # input can never match two of them.
            for other, _, _ in table.get(code, []):
                if abs(other - vin) < 2 * SAME_INPUT:
                    raise TrimError(f"{where}: code {code} repeats its reading at {other:+.4f} V")
            table.setdefault(code, []).append((vin, digit, res))
    if not header:
        raise TrimError(f"{path}: no header line")
    if not table:
        raise TrimError(f"{path}: no readings")
    return table


def _parse(fields, where):
    try:
        code = int(fields[0])
    except ValueError:
        code = None
    if code not in CODES:
        raise TrimError(f"{where}: code {fields[0]!r} is not a trim code")
    try:
        digit = int(fields[2])
    except ValueError:
        raise TrimError(f"{where}: digit {fields[2]!r} is not -1, 0 or +1") from None
    numbers = []
    for name, field in (("input", fields[1]), ("residue", fields[3])):
        try:
            numbers.append(float(field))
        except ValueError:
            raise TrimError(f"{where}: {name} {field!r} is not a number") from None
    return code, numbers[0], digit, numbers[1]


def file_reader(table):
    """read(code, inputs) for choose, looking each input up in loaded readings."""

    def read(code, inputs):
        if code not in table:
            raise TrimError(f"the readings hold no code {code}")
        found = []
        for wanted in inputs:
            near = [reading for reading in table[code] if abs(reading[0] - wanted) <= SAME_INPUT]
            if not near:
                raise TrimError(f"code {code}: no reading at {wanted:+.3f} V")
            found.append(near[0])
        return found

    return read


def choose_from_file(path, vdac):
    return choose(file_reader(load_readings(path, vdac)), vdac)
