# signoff takes the kind, kit and corners from the limits file.
include = "signoff/cmut_amp.limits.toml"

[library]
cells = ["cmut_amp"]
layout = ""
schematic = "netlists/{cell}.spice"

[[bench]]
name = "hd3"
deck = "benches/cmut_amp_hd3.sp"
post = "tclsh benches/cmut_amp_post.tcl hd3 10e6"

[[bench]]
name = "hd3_reference"
deck = "tests/cases/hd3/cmut_amp_hd3_reference.sp"
post = "tclsh benches/cmut_amp_post.tcl hd3 10e6"
