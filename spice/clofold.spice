* clofold: 8-bit 24 MS/s four-phase interpolating current-steering DAC
.subckt clofold VDDA VSSA VDDD VSSD VREF CLK96 RST_N PD D7 D6 D5 D4 D3 D2 D1 D0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUTP IOUTN

* bias: V-to-I, trim mirror, RC filter referred to VDDA; VCAS, the cascodes' gate, from the replica
* in bias_trim, filtered to VSSA. PD (VDDD level, high = off) drives the VDDA blocks' gates
* directly: VDDA and VDDD come from one supply.
xbias VDDA VSSA VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VM VCAS bias_gen
xfilter VDDA VSSA VM PD VGB bias_filter

* current-source array: 32 groups, each through its cascode (gate VCAS) to its drain S{p}_{b}
xarray VDDA VSSA VM VGB VCAS S0_0 S0_1 S0_2 S0_3 S0_4 S0_5 S0_6 S0_7 S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S2_0 S2_1 S2_2 S2_3 S2_4 S2_5 S2_6 S2_7 S3_0 S3_1 S3_2 S3_3 S3_4 S3_5 S3_6 S3_7 cs_array

* four 24 MHz phases
xclk VDDD VSSD CLK96 RST_N PD PH0 PH1 PH2 PH3 clk_gen

* switch cells, 32 identical (one sw_pair each): sub-DAC p captures on PHp, bit b steers S{p}_{b}
xcell0_0 VDDA VSSA VDDD VSSD D0 PH0 S0_0 IOUTP IOUTN sw_cell
xcell0_1 VDDA VSSA VDDD VSSD D1 PH0 S0_1 IOUTP IOUTN sw_cell
xcell0_2 VDDA VSSA VDDD VSSD D2 PH0 S0_2 IOUTP IOUTN sw_cell
xcell0_3 VDDA VSSA VDDD VSSD D3 PH0 S0_3 IOUTP IOUTN sw_cell
xcell0_4 VDDA VSSA VDDD VSSD D4 PH0 S0_4 IOUTP IOUTN sw_cell
xcell0_5 VDDA VSSA VDDD VSSD D5 PH0 S0_5 IOUTP IOUTN sw_cell
xcell0_6 VDDA VSSA VDDD VSSD D6 PH0 S0_6 IOUTP IOUTN sw_cell
xcell0_7 VDDA VSSA VDDD VSSD D7 PH0 S0_7 IOUTP IOUTN sw_cell

xcell1_0 VDDA VSSA VDDD VSSD D0 PH1 S1_0 IOUTP IOUTN sw_cell
xcell1_1 VDDA VSSA VDDD VSSD D1 PH1 S1_1 IOUTP IOUTN sw_cell
xcell1_2 VDDA VSSA VDDD VSSD D2 PH1 S1_2 IOUTP IOUTN sw_cell
xcell1_3 VDDA VSSA VDDD VSSD D3 PH1 S1_3 IOUTP IOUTN sw_cell
xcell1_4 VDDA VSSA VDDD VSSD D4 PH1 S1_4 IOUTP IOUTN sw_cell
xcell1_5 VDDA VSSA VDDD VSSD D5 PH1 S1_5 IOUTP IOUTN sw_cell
xcell1_6 VDDA VSSA VDDD VSSD D6 PH1 S1_6 IOUTP IOUTN sw_cell
xcell1_7 VDDA VSSA VDDD VSSD D7 PH1 S1_7 IOUTP IOUTN sw_cell

xcell2_0 VDDA VSSA VDDD VSSD D0 PH2 S2_0 IOUTP IOUTN sw_cell
xcell2_1 VDDA VSSA VDDD VSSD D1 PH2 S2_1 IOUTP IOUTN sw_cell
xcell2_2 VDDA VSSA VDDD VSSD D2 PH2 S2_2 IOUTP IOUTN sw_cell
xcell2_3 VDDA VSSA VDDD VSSD D3 PH2 S2_3 IOUTP IOUTN sw_cell
xcell2_4 VDDA VSSA VDDD VSSD D4 PH2 S2_4 IOUTP IOUTN sw_cell
xcell2_5 VDDA VSSA VDDD VSSD D5 PH2 S2_5 IOUTP IOUTN sw_cell
xcell2_6 VDDA VSSA VDDD VSSD D6 PH2 S2_6 IOUTP IOUTN sw_cell
xcell2_7 VDDA VSSA VDDD VSSD D7 PH2 S2_7 IOUTP IOUTN sw_cell

xcell3_0 VDDA VSSA VDDD VSSD D0 PH3 S3_0 IOUTP IOUTN sw_cell
xcell3_1 VDDA VSSA VDDD VSSD D1 PH3 S3_1 IOUTP IOUTN sw_cell
xcell3_2 VDDA VSSA VDDD VSSD D2 PH3 S3_2 IOUTP IOUTN sw_cell
xcell3_3 VDDA VSSA VDDD VSSD D3 PH3 S3_3 IOUTP IOUTN sw_cell
xcell3_4 VDDA VSSA VDDD VSSD D4 PH3 S3_4 IOUTP IOUTN sw_cell
xcell3_5 VDDA VSSA VDDD VSSD D5 PH3 S3_5 IOUTP IOUTN sw_cell
xcell3_6 VDDA VSSA VDDD VSSD D6 PH3 S3_6 IOUTP IOUTN sw_cell
xcell3_7 VDDA VSSA VDDD VSSD D7 PH3 S3_7 IOUTP IOUTN sw_cell

* wire loads between the leaves until the top level is drawn: each phase line from clk_gen's edge
* along its eight cells (about 250 um of Metal2; clk_gen's own wiring is in its extraction), each
* output bus all 32 cells and the route to the pin (about 600 um)
xcwph0 PH0 VSSD cparasitic c=30f
xcwph1 PH1 VSSD cparasitic c=30f
xcwph2 PH2 VSSD cparasitic c=30f
xcwph3 PH3 VSSD cparasitic c=30f
xcwoutp IOUTP VSSA cparasitic c=100f
xcwoutn IOUTN VSSA cparasitic c=100f
* VCAS runs from the bias chain above the array down both cascode columns at its edges (about
* 450 um of Metal2), to VSSA as its filter capacitor
xcwvcas VCAS VSSA cparasitic c=50f
* data bits run to the eight cells of their bit across the four sub-DACs
xcwd0 D0 VSSD cparasitic c=20f
xcwd1 D1 VSSD cparasitic c=20f
xcwd2 D2 VSSD cparasitic c=20f
xcwd3 D3 VSSD cparasitic c=20f
xcwd4 D4 VSSD cparasitic c=20f
xcwd5 D5 VSSD cparasitic c=20f
xcwd6 D6 VSSD cparasitic c=20f
xcwd7 D7 VSSD cparasitic c=20f
.ends clofold
