"""Production trim: the code whose Gm at mid-supply lies nearest the target."""

import argparse
import sys

BITS = 6
LAST_CODE = (1 << BITS) - 1


class TrimError(ValueError):
    pass


def read_table(path):
    """Gm in uS against code, one `code,gm_us` line each; # starts a comment. Every code must be there."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = [field.strip() for field in text.split(",")]
            try:
                if len(fields) != 2:
                    raise ValueError
                code, gm = int(fields[0]), float(fields[1])
            except ValueError:
                raise TrimError(f"{path} line {number}: not 'code,gm_us': {line.strip()!r}") from None
            if not 0 <= code <= LAST_CODE:
                raise TrimError(f"{path} line {number}: code {code} is outside 0 to {LAST_CODE}")
            if code in table:
                raise TrimError(f"{path} line {number}: code {code} given twice")
            if not gm > 0:
                raise TrimError(f"{path} line {number}: Gm {gm} is not positive")
            table[code] = gm
    missing = [code for code in range(LAST_CODE + 1) if code not in table]
    if missing:
        raise TrimError(f"{path}: no Gm for code {', '.join(map(str, missing))}")
    return table


class _Measured:
    def __init__(self, source):
        self._source = source
        self.values = {}

    def __call__(self, code):
        if code not in self.values:
            if callable(self._source):
                value = self._source(code)
            else:
                if code not in self._source:
                    raise TrimError(f"no Gm for code {code}")
                value = self._source[code]
            if value is None or not value > 0:
                raise TrimError(f"Gm at code {code} is {value}")
            self.values[code] = value
        return self.values[code]


def search(source, target):
    """Successive approximation to the last code at or below the target, then the nearer neighbour.

    source is a table {code: Gm} or a function code -> Gm; returns (code, Gm at that code,
    every Gm measured on the way).
    """
    gm = _Measured(source)
    if target < gm(0):
        raise TrimError(f"target {target} is below the range: code 0 gives {gm(0)}")
    if target > gm(LAST_CODE):
        raise TrimError(f"target {target} is above the range: code {LAST_CODE} gives {gm(LAST_CODE)}")

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if gm(trial) <= target:
            code = trial

    # both neighbours, because a carry may step Gm down
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c <= LAST_CODE]
    best = min(candidates, key=lambda c: (abs(gm(c) - target), c))
    return best, gm(best), dict(gm.values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pick the trim code from a Gm table")
    parser.add_argument("table", help="code,gm_us lines")
    parser.add_argument("--target", type=float, default=40.0, help="uS")
    args = parser.parse_args(argv)
    try:
        code, value, _ = search(read_table(args.table), args.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"gm_us = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
