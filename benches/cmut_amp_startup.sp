cmut_amp startup: output common mode after a 10 us VDD ramp from 0 V, no nodeset
.include $ROOT/netlists/cmut_amp.nodeset
.include $ROOT/benches/cmut_amp_fixture.inc
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VIN in 0 dc 0

* A uic transient in ngspice starts from the nodesets, so germid netlist
* gives every nodeset node 0 V by .ic, which the op ignores.
.include $ROOT/netlists/cmut_amp.ic

* With the default reltol of 1e-3, about half the corners end the ramp's first
* microseconds on timestep too small. With trapezoidal integration, candidate
* 963 still did so at fs, 3.0 V, -40 C; with gear every condition ran, and the
* other 19 settled within 0.1 us of the trapezoidal runs.
.option reltol=1e-4 method=gear

.control
set num_threads=1
op
let vsg_mf3 = v(outn) - v(xdut.g1)
let vsg_mf4 = v(outp) - v(xdut.g2)
let vsg_mf5 = v(outn) - v(xdut.g3)
let vsg_mf6 = v(outp) - v(xdut.g4)
let vcm_dc = (v(outp) + v(outn)) / 2
print vsg_mf3 vsg_mf4 vsg_mf5 vsg_mf6 vcm_dc > dc.txt

* Signoff's RC extraction differs from run to run, and with tmax 200 ns some
* extractions end on timestep too small at node ibias near 4 us (tt and ff,
* 3.6 V, -40 C). Steps of 5 ns with tmax 100 ns ran all 20 conditions on
* three extractions.
tran 5n 250u 0 100n uic
let vcm = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata startup.txt vcm

* The post script reads figures.txt and adds settle_us
echo > figures.txt
.endc
.end
