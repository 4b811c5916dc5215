* clock.sp: clk_gen bench, phase edges against their CLK96 edges, phase error, edge rates and VDDD current at 96 MHz
.include spice/clk_gen.spice
.include benches/ck_load.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param tck=10.416667n
.param trel='3.25*tck'

* supplies: clk_gen alone on VDDD, stimulus buffers on their own source
VDDD vddd 0 {vdd}
VSTIM vstim 0 {vdd}

* CLK96: 50 % duty, 100 ps edges, rising mid-points at (k + 0.5) tck + 50 ps
VCK ckin 0 PWL(0 {vdd} 100p 0 {tck/2} 0 {tck/2+100p} {vdd} {tck} {vdd}) r=0
* RST_N: low for three clock periods, released mid low phase
VRS rsin 0 PWL(0 0 {trel-50p} 0 {trel+50p} {vdd})
XBCK clk96 ckin vstim 0 sg13g2_buf_1
XBRS rst_n rsin vstim 0 sg13g2_buf_1

* power-down held off
VPD pd 0 0
XDUT vddd 0 clk96 rst_n pd ph0 ph1 ph2 ph3 clk_gen

* each phase line as clofold.spice has it: its eight cells' CK inputs and the line's wire estimate
* (about 250 um of Metal2 from clk_gen's edge along its column of cells)
XL0 vddd 0 ph0 ck_load
XL1 vddd 0 ph1 ck_load
XL2 vddd 0 ph2 ck_load
XL3 vddd 0 ph3 ck_load
XW0 ph0 0 cparasitic c=30f
XW1 ph1 0 cparasitic c=30f
XW2 ph2 0 cparasitic c=30f
XW3 ph3 0 cparasitic c=30f

.option method=gear reltol=1e-4
.tran 20p 200n

.control
set num_threads=1
run
let tck = 1/96e6
let nfail = 0
let vdd_m = -1
meas tran vdd_m find v(vddd) at=1n
if vdd_m < 0
  let nfail = nfail + 1
end
let vh = vdd_m/2
let vlo = 0.1*vdd_m
let vhi = 0.9*vdd_m

* rising edges at VDDD/2 in two 24 MHz cycles, after two cycles from reset release;
* PHk rises about (11.5 + k) tck in cycle a and 4 tck later in cycle b
let tda0 = 11*tck
let tda1 = 12*tck
let tda2 = 13*tck
let tda3 = 14*tck
let tdb0 = 15*tck
let tdb1 = 16*tck
let tdb2 = 17*tck
let tdb3 = 18*tck
let ta0 = -1
let ta1 = -1
let ta2 = -1
let ta3 = -1
let tb0 = -1
let tb1 = -1
let tb2 = -1
let tb3 = -1
meas tran ta0 when v(ph0)=$&vh rise=1 td=$&tda0
meas tran ta1 when v(ph1)=$&vh rise=1 td=$&tda1
meas tran ta2 when v(ph2)=$&vh rise=1 td=$&tda2
meas tran ta3 when v(ph3)=$&vh rise=1 td=$&tda3
meas tran tb0 when v(ph0)=$&vh rise=1 td=$&tdb0
meas tran tb1 when v(ph1)=$&vh rise=1 td=$&tdb1
meas tran tb2 when v(ph2)=$&vh rise=1 td=$&tdb2
meas tran tb3 when v(ph3)=$&vh rise=1 td=$&tdb3
if ta0 < tda0
  let nfail = nfail + 1
end
if ta1 < tda1
  let nfail = nfail + 1
end
if ta2 < tda2
  let nfail = nfail + 1
end
if ta3 < tda3
  let nfail = nfail + 1
end
if tb0 < tdb0
  let nfail = nfail + 1
end
if tb1 < tdb1
  let nfail = nfail + 1
end
if tb2 < tdb2
  let nfail = nfail + 1
end
if tb3 < tdb3
  let nfail = nfail + 1
end

* error against ideal places (one tck apart) about the mean of the four
let ma = (ta0 + ta1 + ta2 + ta3)/4
let mb = (tb0 + tb1 + tb2 + tb3)/4
let ea = vector(4)
let eb = vector(4)
let ea[0] = ta0 - (ma - 1.5*tck)
let ea[1] = ta1 - (ma - 0.5*tck)
let ea[2] = ta2 - (ma + 0.5*tck)
let ea[3] = ta3 - (ma + 1.5*tck)
let eb[0] = tb0 - (mb - 1.5*tck)
let eb[1] = tb1 - (mb - 0.5*tck)
let eb[2] = tb2 - (mb + 0.5*tck)
let eb[3] = tb3 - (mb + 1.5*tck)
let phase_err_ps = 1e12*max(vecmax(abs(ea)), vecmax(abs(eb)))
* delay from CLK96 rising (its own mid-point) to PH0 rising
let tcka = -1
meas tran tcka when v(clk96)=$&vh rise=1 td=$&tda0
if tcka < tda0
  let nfail = nfail + 1
end
let ck2ph_ps = 1e12*(ta0 - tcka)

* 10-90 % edges at the load, cycle a
let tr0 = -1
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tf0 = -1
let tf1 = -1
let tf2 = -1
let tf3 = -1
meas tran tr0 trig v(ph0) val=$&vlo rise=1 td=$&tda0 targ v(ph0) val=$&vhi rise=1 td=$&tda0
meas tran tr1 trig v(ph1) val=$&vlo rise=1 td=$&tda1 targ v(ph1) val=$&vhi rise=1 td=$&tda1
meas tran tr2 trig v(ph2) val=$&vlo rise=1 td=$&tda2 targ v(ph2) val=$&vhi rise=1 td=$&tda2
meas tran tr3 trig v(ph3) val=$&vlo rise=1 td=$&tda3 targ v(ph3) val=$&vhi rise=1 td=$&tda3
meas tran tf0 trig v(ph0) val=$&vhi fall=1 td=$&tda0 targ v(ph0) val=$&vlo fall=1 td=$&tda0
meas tran tf1 trig v(ph1) val=$&vhi fall=1 td=$&tda1 targ v(ph1) val=$&vlo fall=1 td=$&tda1
meas tran tf2 trig v(ph2) val=$&vhi fall=1 td=$&tda2 targ v(ph2) val=$&vlo fall=1 td=$&tda2
meas tran tf3 trig v(ph3) val=$&vhi fall=1 td=$&tda3 targ v(ph3) val=$&vlo fall=1 td=$&tda3
let tr = vector(4)
let tf = vector(4)
let tr[0] = tr0
let tr[1] = tr1
let tr[2] = tr2
let tr[3] = tr3
let tf[0] = tf0
let tf[1] = tf1
let tf[2] = tf2
let tf[3] = tf3
if vecmin(tr) <= 0
  let nfail = nfail + 1
end
if vecmin(tf) <= 0
  let nfail = nfail + 1
end
let tr_max_ps = 1e12*vecmax(tr)
let tf_max_ps = 1e12*vecmax(tf)

* reset: Q1 = Q2 = 0 held before release; PH0 rises on the first CLK96 edge after it
let tpre = 3*tck
let trel = 3.25*tck
let vp0 = -1
let vp1 = -1
let vp2 = -1
let vp3 = -1
meas tran vp0 find v(ph0) at=$&tpre
meas tran vp1 find v(ph1) at=$&tpre
meas tran vp2 find v(ph2) at=$&tpre
meas tran vp3 find v(ph3) at=$&tpre
let rst_ok = 1
if vp0 < 0 | vp0 > vlo | vp1 < 0 | vp1 > vlo | vp2 < vhi | vp3 < vhi
  let rst_ok = 0
end
let tfirst = -1
meas tran tfirst when v(ph0)=$&vh rise=1 td=$&trel
if tfirst < 3.5*tck | tfirst > 4.5*tck
  let rst_ok = 0
end
let tfirst1 = -1
meas tran tfirst1 when v(ph1)=$&vh rise=1 td=$&trel
if tfirst1 < 4.5*tck | tfirst1 > 5.5*tck
  let rst_ok = 0
end
if rst_ok < 1
  let nfail = nfail + 1
end
let first_edge = floor((tfirst - trel)/tck + 0.75)

* mean VDDD current over two whole 24 MHz cycles
let tia = 11*tck
let tib = 19*tck
let iavg = 1
meas tran iavg avg i(vddd) from=$&tia to=$&tib
if iavg > 0
  let nfail = nfail + 1
end
let idd_ua = -1e6*iavg

* phase_errors: with edge 1 the first CLK96 rising edge after RST_N rises, PHk's n-th rising edge
* after the release (n = 0, 1, ...) belongs to CLK96 edge 4n + k + 1 and must come within 2.6 ns
* after it, over 16 CLK96 periods; a missing, extra or late edge counts. Edges are read at VDDD/2
* on the macro's pins (the buffered clk96 and rst_n). A rising edge that a measure does not find
* keeps -1 and counts as missing (the tph measures are the bench's may_fail).
let trel_m = -1
meas tran trel_m when v(rst_n)=$&vh rise=1
if trel_m < 0
  let nfail = nfail + 1
end
let ck = vector(17)
let j = 1
while j <= 16
  let tck_j = -1
  meas tran tck_j when v(clk96)=$&vh rise=$&j td=$&trel_m
  if tck_j < trel_m
    let nfail = nfail + 1
  end
  let ck[j] = tck_j
  let j = j + 1
end
let wend = ck[16] + 2.6e-9
let phase_errors = 0
foreach k 0 1 2 3
  let n = 0
  while n <= 4
    let r = n + 1
    let tph = -1
    meas tran tph when v(ph$k)=$&vh rise=$&r td=$&trel_m
    if n < 4
      let e = 4*n + $k + 1
      let te = ck[e]
      if tph < te | tph > te + 2.6e-9
        let phase_errors = phase_errors + 1
      end
    else
      if tph > 0 & tph <= wend
        let phase_errors = phase_errors + 1
      end
    end
    let n = n + 1
  end
end

let ph0_rise_ps = 1e12*ta0
let ph1_rise_ps = 1e12*ta1
let ph2_rise_ps = 1e12*ta2
let ph3_rise_ps = 1e12*ta3
let ph0_err_ps = 1e12*ea[0]
let ph1_err_ps = 1e12*ea[1]
let ph2_err_ps = 1e12*ea[2]
let ph3_err_ps = 1e12*ea[3]
echo "RESULTS"
print ph0_rise_ps ph1_rise_ps ph2_rise_ps ph3_rise_ps
print ph0_err_ps ph1_err_ps ph2_err_ps ph3_err_ps
print phase_err_ps
print phase_errors
print ck2ph_ps
print tr_max_ps tf_max_ps
print idd_ua
print rst_ok
print first_edge
print nfail
rusage
.endc

.end
