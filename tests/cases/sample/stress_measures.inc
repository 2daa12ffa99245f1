
* SECOND WAY
* ngspice's own largest |V| of each pair of terminals of the boosted devices
let a_gvdd_p = abs(gp - vdd)
let a_gt_p = abs(gp - tp)
let a_tvdd_p = abs(tp - vdd)
let a_xt_p = abs(xp - tp)
let a_xg_p = abs(xp - gp)
let a_gout_p = abs(gp - outp)
let a_gf_p = abs(gp - fp)
let a_fout_p = abs(fp - outp)
let a_bf_p = abs(bp - fp)
let a_gb_p = abs(gp - bp)
let a_xb_p = abs(xp - bp)
let a_vddd_p = abs(vdd - dp)
let a_gd_p = abs(gp - dp)
let a_gvdd_n = abs(gn - vdd)
let a_gt_n = abs(gn - tn)
let a_tvdd_n = abs(tn - vdd)
let a_xt_n = abs(xn - tn)
let a_xg_n = abs(xn - gn)
let a_gout_n = abs(gn - outn)
let a_gf_n = abs(gn - fn)
let a_fout_n = abs(fn - outn)
let a_bf_n = abs(bn - fn)
let a_gb_n = abs(gn - bn)
let a_xb_n = abs(xn - bn)
let a_vddd_n = abs(vdd - dn)
let a_gd_n = abs(gn - dn)
meas tran m_gvdd_p max a_gvdd_p
meas tran m_gt_p max a_gt_p
meas tran m_tvdd_p max a_tvdd_p
meas tran m_xt_p max a_xt_p
meas tran m_xg_p max a_xg_p
meas tran m_gout_p max a_gout_p
meas tran m_gf_p max a_gf_p
meas tran m_fout_p max a_fout_p
meas tran m_bf_p max a_bf_p
meas tran m_gb_p max a_gb_p
meas tran m_xb_p max a_xb_p
meas tran m_vddd_p max a_vddd_p
meas tran m_gd_p max a_gd_p
meas tran m_gvdd_n max a_gvdd_n
meas tran m_gt_n max a_gt_n
meas tran m_tvdd_n max a_tvdd_n
meas tran m_xt_n max a_xt_n
meas tran m_xg_n max a_xg_n
meas tran m_gout_n max a_gout_n
meas tran m_gf_n max a_gf_n
meas tran m_fout_n max a_fout_n
meas tran m_bf_n max a_bf_n
meas tran m_gb_n max a_gb_n
meas tran m_xb_n max a_xb_n
meas tran m_vddd_n max a_vddd_n
meas tran m_gd_n max a_gd_n
print m_gvdd_p m_gt_p m_tvdd_p m_xt_p m_xg_p m_gout_p m_gf_p m_fout_p m_bf_p m_gb_p m_xb_p m_vddd_p m_gd_p > measures.txt
print m_gvdd_n m_gt_n m_tvdd_n m_xt_n m_xg_n m_gout_n m_gf_n m_fout_n m_bf_n m_gb_n m_xb_n m_vddd_n m_gd_n >> measures.txt
