# Datasheet cases

These files are written by hand for tools/datasheet.py. `limits.toml` holds a few spec rows in the layout of the limits file, with a max row, a min row, a stretch row, rows judged at the typical corner only, a row with a missing corner and rows with no value. `values_first.csv` and `values_second.csv` give the same unequal values in the layout of signoff's `values.csv`, with the worst corner of the max and min rows at ss in the first and at ff in the second. `pending` has a row for one unmeasured row. Each of `values_garbled.csv`, `values_short_line.csv`, `values_unknown_row.csv`, `values_wrong_unit.csv`, `limits_garbled.toml` and `pending_garbled` carries one fault that the generator must reject. `config.toml` is a project configuration that adds one row of its own, judged at the typical corner, and `config_twice.toml` one whose own row repeats a name of the limits, which the generator must reject.
