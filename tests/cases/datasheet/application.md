### External capacitance

A stand-in fragment for the datasheet tests, with one table.

| C_ext (pF) | Phase margin (deg) |
| --- | --- |
| 0 | 60.0 |
