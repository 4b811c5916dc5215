* bias op-amp loop gain: L-C break at the op-amp's non-inverting input, word 16
.include spice/bias_opamp.spice
.include spice/bias_vi.spice
.include spice/bias_trim.spice
.param vdd=1.2 vref=0.3

VDD vdda 0 {vdd}
VREF vr0 0 {vref}
RREF vr0 vref 1k
V4 t4 0 {vdd}
V3 t3 0 0
V2 t2 0 0
V1 t1 0 0
V0 t0 0 0

* loop as in bias_gen, broken between FB and the op-amp INP
VPD pd 0 0
XOA vdda 0 inp vref pd vg bias_opamp
XVI vdda 0 vg pd fb bias_vi
XTR vdda 0 vg t4 t3 t2 t1 t0 pd vm vcas bias_trim
* INP is a gate: the break closes the loop at DC and opens it above 1 mHz
LBRK fb inp 1e6
CBRK inp inj 1
VINJ inj 0 dc 0 ac 1

* master stand-in: 16 diode-connected PMOS units on VM
XU00 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU01 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU02 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU03 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU04 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU05 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU06 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU07 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU08 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU09 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU10 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU11 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU12 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU13 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU14 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u
XU15 vm vm vdda vdda sg13_lv_pmos w=0.5u l=10u

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let fb_err_v = v(fb) - v(vref)
print fb_err_v
ac dec 40 10 1e9
* loop gain T = -v(fb)/v(inp): positive at DC
let tdb = db(-v(fb)/v(inp))
let tph = 180/pi*cph(-v(fb)/v(inp))
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
meas ac f180_hz when tph=-180 fall=1
meas ac t180_db find tdb at=f180_hz
let pm = 180 + ph_ugf
let gmarg = -t180_db
let dc_db = tdb[0]
print dc_db
echo "gain_margin_db = $&gmarg"
echo "pm_deg = $&pm"
rusage
.endc
.end
