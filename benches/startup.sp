kiezo startup: bias current after a supply ramp, with every block as its load
.param ramp_us=1
.csparam ramp_s={ramp_us*1u}
.include $ROOT/netlist/kiezo_analog.spice

* supplies ramp together; the sequencer holds reset, so S1 is closed
VDDA vdda 0 PWL(0 0 {ramp_us*1u} {vdd})
VDDD vddd 0 PWL(0 0 {ramp_us*1u} {vddd})
VS1 s1 0 PWL(0 0 {ramp_us*1u} {vddd})
VS2 s2 0 0
VS3 s3 0 0
VREADY ready 0 0
VCRST crst 0 PWL(0 0 {ramp_us*1u} {vddd})
VSNS sense_source 0 0
RSNS sense_source sns 10k
VREF reference_source 0 25m
RREF reference_source ref 10k
XANA vdda 0 vddd 0 sns ref s1 s2 s3 ready crst trip kiezo_analog

* replica of one unit PMOS source, drain held at 0.4 V
XREP probe xana.vbp vdda vdda sg13_lv_pmos w=4u l=2u ng=1 m=1
VPROBE probe 0 0.4

.control
save v(vdda) i(vprobe)
let stop = ramp_s + 40u
tran 20n $&stop uic
let threshold = 0.9 * v(vdda)[length(v(vdda)) - 1]
meas tran supply_at when v(vdda)=$&threshold rise=1
let unit = i(vprobe)
wrdata unit.dat unit
echo "start $&supply_at" > startup.txt
echo "fraction 0.02" >> startup.txt
echo "least_value 0.2e-6" >> startup.txt
.endc
.end
