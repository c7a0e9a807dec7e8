kiezo comparator testbench

* power the cell from its own source to measure its current
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* make VBP and VBN in one unit device each
Ibp vbp 0 1u
Xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Ibn vdd vbn 1u
Xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* drive both inputs around 0.35 V through 100 kohm
* hold +100 mV during reset, ramp -40 to +40 mV and back at 2 mV/us, then step -20 to +30 mV at 93 us
Vcm cm 0 0.35
Vp psrc cm pwl(0 0.05 5u 0.05 5.1u -0.02 8u -0.02 48u 0.02 88u -0.02 88.1u -0.01 93u -0.01 93.001u 0.015 96u 0.015)
Ep nsrc cm psrc cm -1
Rp psrc ap 100k
Rn nsrc an 100k

* keep S3 closed, gates driven by logic
Vs3 s3 0 {vdd}
Xs3a s3b s3 vdd 0 sg13g2_inv_1
Xs3b s3d s3b vdd 0 sg13g2_inv_1
Xsp ap cip s3d s3b vdd 0 kiezo_tgate
Xsn an cin s3d s3b vdd 0 kiezo_tgate
Xcp cip vdd cap_cmim w=8.1u l=8.1u m=1
Xcn cin vdd cap_cmim w=8.1u l=8.1u m=1

* assert reset from logic, release at 3 us
Vrst rsrc 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
Xr1 rstb rsrc vdd 0 sg13g2_inv_1
Xr2 rst rstb vdd 0 sg13g2_inv_1

* load COMP with one and2 input
Xdut vdda 0 cip cin rst comp vbp vbn kiezo_comparator
Xload gated comp vdd vdd 0 sg13g2_and2_1

.control
tran 2n 96u
let half = v(vdd)[0]/2
let vd = v(ap)-v(an)

* check reset hold and release
meas tran comp_rst max v(comp) from=0.5u to=2.99u
meas tran t_rel when v(rst)=$&half fall=1
meas tran t_rise when v(comp)=$&half rise=1 from=3u
let rel_ns = (t_rise - t_rel)*1e9
let reset_ok = (comp_rst lt 0.2*half) and (rel_ns gt 0) and (rel_ns lt 200)
echo "reset release = $&rel_ns ns"

* measure thresholds on the triangle
meas tran up_v find vd when v(comp)=$&half rise=1 from=8u
meas tran dn_v find vd when v(comp)=$&half fall=1 from=48u
let hyst_up_mv = up_v*1e3
let hyst_dn_mv = dn_v*1e3

* measure delay of the step
meas tran t_out when v(comp)=$&half rise=1 from=93u
let delay_ns = (t_out - 93.0005u)*1e9

meas tran i_mean avg i(vdda) from=0 to=96u
let idd_ua = -i_mean*1e6

echo "hyst_up_mv = $&hyst_up_mv"
echo "hyst_dn_mv = $&hyst_dn_mv"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "reset_ok = $&reset_ok"
.endc
.end
