# signoff takes the kind, kit and corners from the limits file.
include = "signoff/bootstrap_sh.limits.toml"

[library]
cells = ["bootstrap_sh"]
layout = ""
schematic = "netlists/{cell}.spice"

[[bench]]
name = "input"
deck = "benches/bootstrap_sh_input.sp"

[[bench]]
name = "cin_ramp"
deck = "tests/cases/sample/bootstrap_sh_cin_ramp.sp"

# Written by tests/sample.test from the stress deck and stress_measures.inc
[[bench]]
name = "stress_measured"
deck = "build/tests/runs/sample/decks/bootstrap_sh_stress_measured.sp"
post = "tclsh benches/bootstrap_sh_post.tcl stress"
