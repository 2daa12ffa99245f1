leaf unit: extracted hvn_finger, hvp_finger and cmim_unit against the kit devices of the same drawn size
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

* NMOS at VGS = VDS = 1.65 V
VDN dn 0 1.65
VDNK dnk 0 1.65
VGN gn 0 1.65
XN dn gn 0 0 hvn_finger
XNK dnk gn 0 0 sg13_hv_nmos w=2u l=0.6u

* PMOS at VSG = VSD = 1.65 V, well on the source
VSP sp 0 1.65
VSPK spk 0 1.65
XP 0 0 sp sp hvp_finger
XPK 0 0 spk spk sg13_hv_pmos w=2u l=0.5u

* MIM unit, top plate driven, bottom plate grounded
VC top 0 dc 0 ac 1
VCK topk 0 dc 0 ac 1
XC top 0 cmim_unit
XCK topk 0 cap_cmim w=10u l=10u

.control
set num_threads=1
op
let hvn_id_ratio = i(VDN) / i(VDNK)
let hvp_id_ratio = i(VSP) / i(VSPK)
print hvn_id_ratio hvp_id_ratio
ac lin 1 1meg 1meg
let cmim_c_ratio = imag(i(VC)) / imag(i(VCK))
print cmim_c_ratio
.endc
.end
