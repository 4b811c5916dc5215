* clofold whole macro on transistors: stimulus, terminations and the transient run
* Included by benches/sine.sp and benches/ripple.sp after their VDDA source; benches/sine.tcl
* supplies the header, the cells, tstop, the trim sources and the nodesets.

* digital supply of the macro, and a separate one for the stimulus cells
vddd vddd 0 {vdd}
vstim vstim 0 {vdd}

* reference through 1 kOhm
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* every input through a kit buffer with 100 ps source edges (benches/codes.tcl)
xclkbuf clk96 clksrc vstim 0 sg13g2_buf_1
xrstbuf rst_n rstsrc vstim 0 sg13g2_buf_1
xdbuf7 d7 dsrc7 vstim 0 sg13g2_buf_1
xdbuf6 d6 dsrc6 vstim 0 sg13g2_buf_1
xdbuf5 d5 dsrc5 vstim 0 sg13g2_buf_1
xdbuf4 d4 dsrc4 vstim 0 sg13g2_buf_1
xdbuf3 d3 dsrc3 vstim 0 sg13g2_buf_1
xdbuf2 d2 dsrc2 vstim 0 sg13g2_buf_1
xdbuf1 d1 dsrc1 vstim 0 sg13g2_buf_1
xdbuf0 d0 dsrc0 vstim 0 sg13g2_buf_1

* power-down held off
vpd pd 0 0

xdut vdda 0 vddd 0 vref clk96 rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 ioutp ioutn clofold

* the application's terminations
rtermp ioutp 0 1k
rtermn ioutn 0 1k

* SPICE's default reltol: the run is 2.5 times faster than at the DC benches' 1e-4, and 1e-3 of
* the 50 mV carrier is far below an LSB (0.78 mV differential). trtol stays at its default: 15
* saved a third of the CPU but stopped the sine at tt on 'timestep too small' (doc/failures.md).
.option reltol=1e-3
* pivtol: at ss_cold, diagonal entries of 1e-16 to 1e-13 S fall under ngspice's 1e-13 pivot floor
* when the matrix is ordered at the start of the transient; Sparse then pivots off the diagonal
* (35,650 fill-ins against 4,298 at tt) and every LU factorisation costs 5.6 times as much. 1e-20
* keeps the diagonal pivots: the same time points and iterations, IOUTP - IOUTN within 4 nV, and the
* ss_cold transient 36 % faster (first 0.3 us of the sine record, doc/failures.md).
.option pivtol=1e-20
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ioutp) v(ioutn) i(vdda) i(vddd) @latches@
run
@latchprint@
wrdata record.txt v(ioutp) v(ioutn) i(vdda) i(vddd)
* all of rusage: time points, rejected steps and iterations beside the CPU time
rusage all
.endc
