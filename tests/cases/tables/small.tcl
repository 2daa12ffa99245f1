# Writes small.csv, a table on a 2 x 3 x 2 x 2 grid whose values follow simple
# laws, so that lookups can be checked against a hand calculation:
#   id = 1e-6 * 10^(2 vgs) * (1 + 0.1 vds) * (1 - 0.2 vsb) * nser^-1
#   cgg = 1e-15 * (1 + vgs + 0.5 vds + 0.25 vsb)
#   gm_id = 20 - 10 vgs,  id_w = id / 2e-6,  other columns from id
set columns {nser 1 vgs V vds V vsb V id A gm S gds S gmb S cgg F cgs F cgd F cdb F vth V
    sid A^2/Hz sfl A^2/Hz ef 1 gm_id 1/V gm_gds 1 ft Hz id_w A/m}
set channel [open [file join [file dirname [info script]] small.csv] w]
set header {}
dict for {name unit} $columns {
    lappend header "$name \[$unit\]"
}
puts $channel "# written by tests/cases/tables/small.tcl"
puts $channel [join $header ,]
foreach nser {1 4} {
    foreach vgs {0.000 0.500 1.000} {
        foreach vds {0.05 1.0} {
            foreach vsb {0 1.2} {
                set id [expr {1e-6 * pow(10, 2 * $vgs) * (1 + 0.1 * $vds) * (1 - 0.2 * $vsb) / $nser}]
                set cgg [expr {1e-15 * (1 + $vgs + 0.5 * $vds + 0.25 * $vsb)}]
                set gmId [expr {20 - 10 * $vgs}]
                set gm [expr {$gmId * $id}]
                set noise nan
                set exponent nan
                if {$nser == 1} {
                    set noise [format %.6e [expr {1e-24 * $id / 1e-6}]]
                    set exponent 1.0
                }
                set fields [list $nser $vgs $vds $vsb]
                foreach value [list $id $gm [expr {$id * 0.01}] [expr {$gm * 0.2}] $cgg \
                        [expr {$cgg * 0.7}] [expr {$cgg * 0.2}] 5e-16 0.65] {
                    lappend fields [format %.6e $value]
                }
                lappend fields $noise $noise $exponent
                foreach value [list $gmId 100 [expr {$gm / (2 * acos(-1) * $cgg)}] [expr {$id / 2e-6}]] {
                    lappend fields [format %.6e $value]
                }
                puts $channel [join $fields ,]
            }
        }
    }
}
close $channel

# Writes shift.csv, n_ser 1 on a 5 x 4 x 4 grid, whose threshold rises with
# VSB as the lookup assumes and whose current is linear in VDS, so that a
# lookup between grid points on any axis has an exact value:
#   vth = 0.3 + 0.2 (sqrt(vsb + 0.9) - sqrt(0.9))
#   id = 1e-6 * 10^(2 (vgs - vth)) * vds,  cgg = 1e-15 * (1 + vgs)
set channel [open [file join [file dirname [info script]] shift.csv] w]
puts $channel "# written by tests/cases/tables/small.tcl"
puts $channel [join $header ,]
foreach vgs {0.000 0.250 0.500 0.750 1.000} {
    foreach vds {0.05 0.2 0.5 1.0} {
        foreach vsb {0 0.6 1.2 1.8} {
            set vth [expr {0.3 + 0.2 * (sqrt($vsb + 0.9) - sqrt(0.9))}]
            set id [expr {1e-6 * pow(10, 2 * ($vgs - $vth)) * $vds}]
            set cgg [expr {1e-15 * (1 + $vgs)}]
            set gm [expr {2 * log(10) * $id}]
            set fields [list 1 $vgs $vds $vsb]
            foreach value [list $id $gm [expr {$id / $vds}] [expr {$gm * 0.2}] $cgg \
                    [expr {$cgg * 0.7}] [expr {$cgg * 0.2}] 5e-16 $vth [expr {1e-24 * $id / 1e-6}] \
                    [expr {1e-24 * $id / 1e-6}] 1.0 [expr {2 * log(10)}] 100 \
                    [expr {$gm / (2 * acos(-1) * $cgg)}] [expr {$id / 2e-6}]] {
                lappend fields [format %.9e $value]
            }
            puts $channel [join $fields ,]
        }
    }
}
close $channel
