# ==============================================================================
# tables.py: writers of synthetic wrdata tables
# ==============================================================================

import numpy as np


def write_table(path, scale_name, scale, vectors):
    """Write a table in the layout of ngspice wrdata with wr_singlescale and
    wr_vecnames: complex vectors take two columns under one name."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:>16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def two_port(path, frequency, s11, s12, s21, s22):
    shape = np.ones(len(frequency))
    write_table(path, "frequency", frequency, {
        "s_1_1": s11 * shape + 0j, "s_1_2": s12 * shape + 0j,
        "s_2_1": s21 * shape + 0j, "s_2_2": s22 * shape + 0j,
    })
