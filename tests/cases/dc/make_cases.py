"""Writes the dc post script's test inputs: a sound run folder and a garbled mod sweep.

The steps are those that tests/test_dc.py expects of the sound case.
"""

import sys
from pathlib import Path

VDDL = 1.8
FULL = 7
BIAS_CODE = 4
BIAS_STEPS = [1.0, 1.1, 0.9, 1.0, 1.2, 0.8, 1.0]  # mA, bias 0 to 7 at mod 7, data low
MOD_STEPS = [1.0, 1.1, 0.9, 1.0, 0.8, 1.2, 1.0]  # slices, mod 0 to 7 at bias 4, data high
SLICE_MA = 1.5
OFF_MA = 1e-6  # bias 0 leaks a nanoampere
GARBLED_ROW = 8

VECTORS = ["v(vddl)", "v(din)", "v(xdrv.d)", "v(xdrv.db)", "v(mod_0)", "v(mod_1)", "v(mod_2)", "v(bias_0)",
           "v(bias_1)", "v(bias_2)", "i(vload)"]


def row(mod, bias, data, amps):
    pins = [VDDL, VDDL * data, VDDL * data, VDDL * (1 - data)]
    pins += [VDDL * (mod >> bit & 1) for bit in range(3)] + [VDDL * (bias >> bit & 1) for bit in range(3)]
    return [VDDL] + pins + [amps]


def sweep_text(rows):
    lines = [" " + " ".join(f"{name:<15}" for name in ["vddl"] + VECTORS)]
    lines += [" " + " ".join(f"{value:.8e}" for value in values) for values in rows]
    return "\n".join(lines) + "\n"


def bias_rows():
    rows, level = [], OFF_MA
    for code in range(FULL + 1):
        if code:
            level = sum(BIAS_STEPS[:code])
        for data in (0, 1):
            rows.append(row(FULL, code, data, (level + data * SLICE_MA * FULL) * 1e-3))
    return rows


def mod_rows():
    rows, bias = [], sum(BIAS_STEPS[:BIAS_CODE])
    for code in range(FULL + 1):
        lit = bias + SLICE_MA * sum(MOD_STEPS[:code])
        for data in (0, 1):
            rows.append(row(code, BIAS_CODE, data, (lit if data else bias) * 1e-3))
    return rows


def flag_text(volts):
    return f" {'vddl':<15} {'v(mismatch)':<15}\n {VDDL:.8e} {volts:.8e}\n"


def write(folder):
    """The sound run in folder/sound, a mismatch sample of it in folder/sample and the garbled mod
    sweep beside them."""
    folder = Path(folder)
    sound = folder / "sound"
    sound.mkdir(parents=True, exist_ok=True)
    (sound / "dc_run.txt").write_text(flag_text(0.0))
    (sound / "dc_bias.txt").write_text(sweep_text(bias_rows()))
    mod = sweep_text(mod_rows())
    (sound / "dc_mod.txt").write_text(mod)
    sample = folder / "sample"
    sample.mkdir(parents=True, exist_ok=True)
    (sample / "dc_run.txt").write_text(flag_text(1.0))
    (sample / "dc_mod.txt").write_text(sweep_text(mod_rows()[-2:]))
    lines = mod.splitlines()
    fields = lines[GARBLED_ROW].split()
    fields[-1] = fields[-1].replace("0", "O", 1)
    lines[GARBLED_ROW] = " " + " ".join(fields)
    (folder / "dc_mod_garbled.txt").write_text("\n".join(lines) + "\n")
    return folder


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ".")
