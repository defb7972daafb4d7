# A figure of "nan" was read as a number

`logic::figure` first checked a value with `string is double`, which accepts `nan` and `inf` in Tcl, so a failed ngspice measure printed as nan would have been passed on as a figure. The test logic_figure caught it. The proc now also rejects any value containing nan or inf.
