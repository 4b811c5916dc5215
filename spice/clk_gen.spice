* clk_gen: four 24 MHz phases from 96 MHz, two-stage Johnson counter
.subckt clk_gen VDDD VSSD CLK96 RST_N PD PH0 PH1 PH2 PH3
* Ports: supplies, inputs CLK96 and RST_N, PD (power-down, high = off), outputs PH0..PH3.

* PH0 = Q1, PH1 = Q2, PH2 = /Q1, PH3 = /Q2; Q1 <= /Q2, Q2 <= Q1 on CLK96 rising.

* Power-down clock gate. EN = not PD is latched while CLK96 is low, so EN changes only while the
* gated clock is low and no runt edge reaches the counter, closing or opening. The latch is two
* PMOS set stacks (CLK96 low and PD low sets en, CLK96 low and PD high sets enb) into a static
* cross-coupled pair: CLK96 drives only gates whose nodes hold still in power-down, so nothing
* inside toggles while CLK96 runs on. The first clock driver is a NAND of CLK96 and en: gated,
* ckb stays high and ck low, every master open and every slave holding.
XNP pdb PD VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u ng=1 $ PD inverter, static, minimum
XPP pdb PD VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ PD inverter, static, minimum
XPS1 pa CLK96 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ set stack, on while CLK96 low; 2 x 0.5 um beats the 0.15/1 keeper
XPS2 en PD pa VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ set stack: en = 1 while PD low
XPS3 pb CLK96 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ set stack twin
XPS4 enb pdb pb VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ set stack: enb = 1 while PD high
XNL1 en enb VSSD VSSD sg13_lv_nmos w=0.15u l=1u ng=1 $ keeper, weak: the set stack wins at every corner
XPL1 en enb VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper
XNL2 enb en VSSD VSSD sg13_lv_nmos w=0.15u l=1u ng=1 $ keeper twin, weak
XPL2 enb en VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper twin

* clock drivers, 16 latch gates (6.6 um) on each of ck and ckb, and the drawn wire: ~65 fF each
XNC1 ckb CLK96 nck VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ NAND, 1.2 um: the widest one finger under the channel
XNG1 nck en VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ NAND gate input, static while running
XPC1 ckb CLK96 VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ ckb ~67 fF drawn; its rise closes the slaves, not timed
XPG1 ckb en VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds ckb high while gated, small: ckb load
XNC2 ck ckb VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ ck ~65 fF drawn, edge < 100 ps
XPC2 ck ckb VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ 2x n: ck's rise opens the slaves

* reset buffer, static; rb and r run 27 and 31 fF across the drawn cell, and the released reset
* must reach both masters before the next CLK96 edge (2.6 ns in the clock bench) at ss_cold
XNR1 rb RST_N VSSD VSSD sg13_lv_nmos w=0.6u l=0.13u ng=1 $ rb 27 fF drawn
XPR1 rb RST_N VDDD VDDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ rb 27 fF drawn
XNR2 r rb VSSD VSSD sg13_lv_nmos w=0.9u l=0.13u ng=1 $ r 31 fF drawn, fan-out ~4 from rb
XPR2 r rb VDDD VDDD sg13_lv_pmos w=1.35u l=0.13u ng=1 $ r 31 fF drawn: its rise frees d1b

* D gates. Reset is synchronous: while RST_N is low, d1 = d2 = 0, so Q1 = Q2 = 0 from
* the next CLK96 rising edge on; the clock must run. NOR and NAND use the same widths,
* so every slave node sees the same input load.
* d1 = NOR(s2, rb), d1b = NAND(s2b, r)
XPA11 na1 s2 VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NOR input, 1 period slack
XPA12 d1 rb na1 VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NOR reset
XNA11 d1 s2 VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR input, 1 period slack
XNA12 d1 rb VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR reset
XPB11 d1b s2b VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NAND input, 1 period slack
XPB12 d1b r VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NAND reset
XNB11 d1b s2b nb1 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NAND input, 1 period slack
XNB12 nb1 r VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NAND reset
* d2 = NOR(s1b, rb), d2b = NAND(s1, r)
XPA21 na2 s1b VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NOR input, 1 period slack
XPA22 d2 rb na2 VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NOR reset
XNA21 d2 s1b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR input, 1 period slack
XNA22 d2 rb VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR reset
XPB21 d2b s1 VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NAND input, 1 period slack
XPB22 d2b r VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ NAND reset
XNB21 d2b s1 nb2 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NAND input, 1 period slack
XNB22 nb2 r VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NAND reset

* Dual-rail flip-flops: Q and /Q are twin slave nodes written at the same instant
* through twin gates and held by cross-coupled clocked inverters, so the four PH
* edges leave through identical paths and loads.

* flip-flop 1, master, open while CK low
XNT11 d1 ckb m1 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ TG, ~3 fF node
XPT11 d1 ck m1 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ TG, ~3 fF node
XNT12 d1b ckb m1b VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ TG twin
XPT12 d1b ck m1b VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ TG twin
* master hold, cross-coupled clocked inverters, on while CK high
XPK11 pm1a m1b VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper
XPK12 m1 ckb pm1a VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch
XNK12 m1 ck nm1a VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch
XNK11 nm1a m1b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XPK13 pm1b m1 VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper twin
XPK14 m1b ckb pm1b VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch twin
XNK14 m1b ck nm1b VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch twin
XNK13 nm1b m1 VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper twin
* master outputs, static drivers for the slave write
XNM11 q1m m1b VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ writes the drawn slave node (~20 fF) via the TG; 2x for phase mismatch
XPM11 q1m m1b VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ 2x n; sized with the TG against the phase mismatch (16 samples)
XNM12 q1mb m1 VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ twin
XPM12 q1mb m1 VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ twin
* flip-flop 1, slave, open while CK high: s1 = Q1, s1b = /Q1
XNT13 q1m ck s1 VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ TG, drawn slave node ~20 fF; 1.2 um halves its delay and mismatch
XPT13 q1m ckb s1 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ TG, as the n side
XNT14 q1mb ck s1b VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ TG twin
XPT14 q1mb ckb s1b VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ TG twin
* slave hold, on while CK low
XPK15 ps1a s1b VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper
XPK16 s1 ck ps1a VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch
XNK16 s1 ckb ns1a VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch
XNK15 ns1a s1b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XPK17 ps1b s1 VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper twin
XPK18 s1b ck ps1b VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch twin
XNK18 s1b ckb ns1b VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch twin
XNK17 ns1b s1 VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper twin

* flip-flop 2, master, open while CK low
XNT21 d2 ckb m2 VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ TG, ~3 fF node
XPT21 d2 ck m2 VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ TG, ~3 fF node
XNT22 d2b ckb m2b VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ TG twin
XPT22 d2b ck m2b VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ TG twin
* master hold, cross-coupled clocked inverters, on while CK high
XPK21 pm2a m2b VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper
XPK22 m2 ckb pm2a VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch
XNK22 m2 ck nm2a VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch
XNK21 nm2a m2b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XPK23 pm2b m2 VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper twin
XPK24 m2b ckb pm2b VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch twin
XNK24 m2b ck nm2b VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch twin
XNK23 nm2b m2 VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper twin
* master outputs, static drivers for the slave write
XNM21 q2m m2b VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ writes the drawn slave node (~20 fF) via the TG; 2x for phase mismatch
XPM21 q2m m2b VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ 2x n; sized with the TG against the phase mismatch (16 samples)
XNM22 q2mb m2 VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ twin
XPM22 q2mb m2 VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ twin
* flip-flop 2, slave, open while CK high: s2 = Q2, s2b = /Q2
XNT23 q2m ck s2 VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ TG, drawn slave node ~20 fF; 1.2 um halves its delay and mismatch
XPT23 q2m ckb s2 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ TG, as the n side
XNT24 q2mb ck s2b VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ TG twin
XPT24 q2mb ckb s2b VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ TG twin
* slave hold, on while CK low
XPK25 ps2a s2b VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper
XPK26 s2 ck ps2a VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch
XNK26 s2 ckb ns2a VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch
XNK25 ns2a s2b VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper
XPK27 ps2b s2 VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ keeper twin
XPK28 s2b ck ps2b VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1 $ clock switch twin
XNK28 s2b ckb ns2b VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock switch twin
XNK27 ns2b s2 VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper twin

* phase buffers, four identical two-inverter chains
* load 8 x 4 fF + 40 fF wire = 72 fF, ~80 fF with drains; 10-90 % = 2.2 R C <= 200 ps
* at ss_cold needs R < ~1.1 kOhm, about 5 um of pmos there.
XNE0 a0 s1 VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ pre-driver, 1.5x: the drawn a node and output gates, phase mismatch
XPE0 a0 s1 VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ pre-driver, 2x n
XNO0 PH0 a0 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 72 fF, fall < 200 ps
XPO0 PH0 a0 VDDD VDDD sg13_lv_pmos w=5.0u l=0.13u ng=2 $ 72 fF, rise < 200 ps
XNE1 a1 s2 VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ pre-driver, 1.5x: the drawn a node and output gates, phase mismatch
XPE1 a1 s2 VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ pre-driver, 2x n
XNO1 PH1 a1 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 72 fF, fall < 200 ps
XPO1 PH1 a1 VDDD VDDD sg13_lv_pmos w=5.0u l=0.13u ng=2 $ 72 fF, rise < 200 ps
XNE2 a2 s1b VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ pre-driver, 1.5x: the drawn a node and output gates, phase mismatch
XPE2 a2 s1b VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ pre-driver, 2x n
XNO2 PH2 a2 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 72 fF, fall < 200 ps
XPO2 PH2 a2 VDDD VDDD sg13_lv_pmos w=5.0u l=0.13u ng=2 $ 72 fF, rise < 200 ps
XNE3 a3 s2b VSSD VSSD sg13_lv_nmos w=1.2u l=0.13u ng=1 $ pre-driver, 1.5x: the drawn a node and output gates, phase mismatch
XPE3 a3 s2b VDDD VDDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ pre-driver, 2x n
XNO3 PH3 a3 VSSD VSSD sg13_lv_nmos w=2.5u l=0.13u ng=2 $ 72 fF, fall < 200 ps
XPO3 PH3 a3 VDDD VDDD sg13_lv_pmos w=5.0u l=0.13u ng=2 $ 72 fF, rise < 200 ps

.ends clk_gen
