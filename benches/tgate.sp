kiezo tgate testbench

Vdd vdd 0 {vdd}

* measure S2 on resistance at 0.3 V behind 10 kohm
Vs2 s2 0 {vdd}
Xs2a s2b s2 vdd 0 sg13g2_inv_1
Xs2b s2d s2b vdd 0 sg13g2_inv_1
Vsrc src 0 0.3
Rsrc src ra 10k
Vdrop ra rb 0
Xron rb rc s2d s2b vdd 0 kiezo_tgate
Vgate rc 0 0.299

* open S1 at 1 us, then tie the middle nodes to VCMO at 1.05 us
Vs1 s1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xs1a s1b s1 vdd 0 sg13g2_inv_1
Xs1b s1d s1b vdd 0 sg13g2_inv_1
Vtie tie 0 pwl(0 0 1.05u 0 1.051u {vdd})
Xt1a tieb tie vdd 0 sg13g2_inv_1
Xt1b tied tieb vdd 0 sg13g2_inv_1

* model VCMO with 10 kohm output resistance
Vcmo cmsrc 0 0.35
Rcmo cmsrc vcmo 10k

* sample 0.35 V, then move the far ends to the rails at 2 us
Vfar1 far1 0 pwl(0 0.35 2u 0.35 2.01u 0)
Vfar2 far2 0 pwl(0 0.35 2u 0.35 2.01u {vdd})

* build two T-switches onto 2 pF hold capacitors
Xo1 far1 mid1 s1d s1b vdd 0 kiezo_tgate
Xi1 mid1 hold1 s1d s1b vdd 0 kiezo_tgate
Xc1 mid1 vcmo tied tieb vdd 0 kiezo_tgate
Xh1 hold1 0 cap_cmim w=36.5u l=36.5u m=1
Xo2 far2 mid2 s1d s1b vdd 0 kiezo_tgate
Xi2 mid2 hold2 s1d s1b vdd 0 kiezo_tgate
Xc2 mid2 vcmo tied tieb vdd 0 kiezo_tgate
Xh2 hold2 0 cap_cmim w=36.5u l=36.5u m=1

.control
op
let ron_ohm = (v(rb)-v(rc))/i(vdrop)
echo "ron_ohm = $&ron_ohm"

tran 5n 67u
meas tran h1a find v(hold1) at=3u
meas tran h1b find v(hold1) at=67u
meas tran h2a find v(hold2) at=3u
meas tran h2b find v(hold2) at=67u

* convert the drift to leakage on 2 pF
let leak1 = 2p*(h1b-h1a)/64u*1e12
let leak2 = 2p*(h2b-h2a)/64u*1e12
let leak_pa = leak1
if abs(leak2) > abs(leak1)
  let leak_pa = leak2
end
let droop_uv_64us = ((h1b-h1a)-(h2b-h2a))*1e6
echo "side leakage = $&leak1 pA to 0 V, $&leak2 pA to VDDA"

echo "leak_pa = $&leak_pa"
echo "droop_uv_64us = $&droop_uv_64us"
.endc
.end
