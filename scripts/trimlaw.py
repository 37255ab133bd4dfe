#!/usr/bin/env python3
"""The designed trim law of sprig-bridge: the one place that holds it.

sb_bias mirrors IREF into I_sum = IREF * (N_BASE + k) / N_IN, where k (0..15) is the number of equal
trim elements switched on by TRIM (thermometer-coded in sb_bias). Full scale follows I_sum, so at
any code FS(k) = FS(8) * (N_BASE + k) / (N_BASE + 8): steps of 1/(N_BASE + 7.5) = 1.333 % of full
scale at mid-range, FS from 0.9 to 1.1 of nominal.

Production: full scale is read once at TRIM = 8 (the reading `measured`, in amperes); the code is
the k that brings FS nearest to 100 uA.

    python3 scripts/trimlaw.py 93.1e-6        (what `make trim-code MEASURED=93.1e-6` runs)
"""
import sys

N_BASE = 67.5        # base elements in sb_bias (always on)
N_IN = 78.75         # elements' worth in the IREF input diode
READ_CODE = 8        # the code at which production reads full scale
TARGET = 100e-6      # full scale, A


def fs_at(code, fs_read, read_code=READ_CODE):
    """Full scale at `code` predicted from a reading at `read_code`."""
    return fs_read * (N_BASE + code) / (N_BASE + read_code)


def reading_range(read_code=READ_CODE, target=TARGET):
    """Readings at `read_code` that some code 0..15 brings within half a step of the target."""
    low = (N_BASE + read_code) * target / (N_BASE + 15.5)
    high = (N_BASE + read_code) * target / (N_BASE - 0.5)
    return low, high


def code_for(measured, read_code=READ_CODE, target=TARGET):
    """The trim code (0..15) for one full-scale reading taken at `read_code`."""
    if not isinstance(measured, (int, float)) or measured != measured:
        raise ValueError(f"a full-scale reading must be a number, not {measured!r}")
    low, high = reading_range(read_code, target)
    if not low <= measured <= high:
        raise ValueError(f"reading {measured:g} A is outside the trim range "
                         f"{low * 1e6:.2f}-{high * 1e6:.2f} uA: the circuit is out of trim")
    k = (N_BASE + read_code) * target / measured - N_BASE
    return int(max(0, min(15, round(k))))


def main(argv):
    if len(argv) != 2:
        print("usage: trimlaw.py MEASURED_AMPERES   (full scale read at TRIM = 8)", file=sys.stderr)
        return 2
    try:
        text = argv[1].strip()
        if not text:
            raise ValueError("the reading is empty")
        try:
            measured = float(text)
        except ValueError:
            raise ValueError(f"the reading {text!r} is not a number") from None
        code = code_for(measured)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"trim_code = {code}")
    print(f"predicted_fs_ua = {fs_at(code, measured) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
