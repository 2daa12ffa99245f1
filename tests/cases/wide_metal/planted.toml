# One pair of plates 11.2 um wide, 0.595 um apart over an 11.2 um run, on
# each of Metal1 to Metal5, written by cases.py into its own folder (GDS is
# not committed). Run with --only drc.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["wide_metal_planted"]
layout = "tests/cases/wide_metal/planted.gds"
schematic = ""
