The three logs are lines cut from the logs of `bin/germid characterise` on 2026-12-25 before the −40 °C fix: `transient_op.out` from sg13_hv_nmos tt −40, `source_stepping.out` from sg13_hv_nmos ss −40 and `gmin_rescued.out` from sg13_hv_nmos tt 27. The tests name their line numbers, so the logs carry no header. The two decks are hand-written.
