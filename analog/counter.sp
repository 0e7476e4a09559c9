* ----------------------------------------------------------------------------
* counter.sp            gated TSPC cycle counter with retimed capture
* ----------------------------------------------------------------------------

* Every local net carries its 0.15 fF, stack nodes between series devices
* included. Without it the bare stack nodes of the gated flops stall the
* solver at reference edges in the closed loop.

* ============================================================================
* TSPC flip-flop, rising edge, s = not d
* ============================================================================

.subckt counter_tspc d ck s vdd vss
Np1 x1 d  vdd vdd pmos_rvt L=20n nfin=1  $ input stage at one fin (delay table, pmos_rvt L=20n)
Np2 a  ck x1  vdd pmos_rvt L=20n nfin=1  $ clock load kept to one fin (delay table, pmos_rvt L=20n)
Nn1 a  d  vss vss nmos_rvt L=20n nfin=1  $ input stage at one fin (delay table, nmos_rvt L=20n)
Np3 b  ck vdd vdd pmos_rvt L=20n nfin=1  $ precharge, one fin (delay table, pmos_rvt L=20n)
Nn2 b  a  x2  vss nmos_rvt L=20n nfin=1  $ evaluate, one fin (delay table, nmos_rvt L=20n)
Nn3 x2 ck vss vss nmos_rvt L=20n nfin=1  $ evaluate foot, one fin (delay table, nmos_rvt L=20n)
Np4 s  b  vdd vdd pmos_rvt L=20n nfin=2  $ two fins drive a pin or the keeper (delay table, pmos_rvt L=20n)
Nn4 s  ck x3  vss nmos_rvt L=20n nfin=2  $ series pair matched to Np4 (delay table, nmos_rvt L=20n)
Nn5 x3 b  vss vss nmos_rvt L=20n nfin=2  $ series pair matched to Np4 (delay table, nmos_rvt L=20n)
Cw1 a  vss {0.15f*cap_spread*wire_scale}
Cw2 b  vss {0.15f*cap_spread*wire_scale}
Cw3 x1 vss {0.15f*cap_spread*wire_scale}
Cw4 x2 vss {0.15f*cap_spread*wire_scale}
Cw5 x3 vss {0.15f*cap_spread*wire_scale}
.ends counter_tspc

* ============================================================================
* TSPC flip-flop with keeper, s = not d, sb = d
* ============================================================================

* The counter clock stops low while the block is gated, and the output stage
* of a bare TSPC flop then floats for as long as en is low. A weak keeper
* holds s so that no node drifts to mid-rail and draws crowbar current.

.subckt counter_tspc_keeper d ck s sb vdd vss
Xflop d ck s vdd vss counter_tspc
Np1 sb s  vdd vdd pmos_rvt L=20n nfin=1  $ output inverter, one fin (delay table, pmos_rvt L=20n)
Nn1 sb s  vss vss nmos_rvt L=20n nfin=1  $ output inverter, one fin (delay table, nmos_rvt L=20n)
Np2 s  sb vdd vdd pmos_rvt L=40n nfin=1  $ keeper at twice the minimum length, weak against two fins (delay table, pmos_rvt L=40n)
Nn2 s  sb vss vss nmos_rvt L=40n nfin=1  $ keeper at twice the minimum length (delay table, nmos_rvt L=40n)
Cw1 s  vss {0.15f*cap_spread*wire_scale}
Cw2 sb vss {0.15f*cap_spread*wire_scale}
.ends counter_tspc_keeper

* ============================================================================
* Counter
* ============================================================================

.subckt counter en clk ref count5 count4 count3 count2 count1 count0 half vdd vss

* clock gate
* The latch is open while clk is high and gck = nor(clk, stop), so gck can
* only start or stop while clk is high. The counter runs on the falling clk.
Np1 clkb   clk  vdd    vdd pmos_rvt L=20n nfin=2  $ drives the half flop and the latch (delay table, pmos_rvt L=20n)
Nn1 clkb   clk  vss    vss nmos_rvt L=20n nfin=2  $ matched to Np1 (delay table, nmos_rvt L=20n)
Np2 latch1 en   vdd    vdd pmos_rvt L=20n nfin=1  $ enable latch, one fin (delay table, pmos_rvt L=20n)
Np3 stop   clkb latch1 vdd pmos_rvt L=20n nfin=1  $ enable latch, one fin (delay table, pmos_rvt L=20n)
Nn2 stop   clk  latch2 vss nmos_rvt L=20n nfin=1  $ enable latch, one fin (delay table, nmos_rvt L=20n)
Nn3 latch2 en   vss    vss nmos_rvt L=20n nfin=1  $ enable latch, one fin (delay table, nmos_rvt L=20n)
Np4 nor1   clk  vdd    vdd pmos_rvt L=20n nfin=3  $ series pull-up drives 24 clock gates (delay table, pmos_rvt L=20n)
Np5 gck    stop nor1   vdd pmos_rvt L=20n nfin=3  $ series pull-up, as Np4 (delay table, pmos_rvt L=20n)
Nn4 gck    clk  vss    vss nmos_rvt L=20n nfin=2  $ pull-down, two fins (delay table, nmos_rvt L=20n)
Nn5 gck    stop vss    vss nmos_rvt L=20n nfin=2  $ holds gck low while gated (delay table, nmos_rvt L=20n)
Cw1 clkb vss {0.15f*cap_spread*wire_scale}
Cw2 stop vss {0.15f*cap_spread*wire_scale}
Cw3 gck  vss {0.15f*cap_spread*wire_scale}
Cw35 latch1 vss {0.15f*cap_spread*wire_scale}
Cw36 latch2 vss {0.15f*cap_spread*wire_scale}
Cw37 nor1   vss {0.15f*cap_spread*wire_scale}

* counter bits
Xbit0 bit0 gck bit0 nbit0 vdd vss counter_tspc_keeper
Xbit1 d1   gck bit1 nbit1 vdd vss counter_tspc_keeper
Xbit2 d2   gck bit2 nbit2 vdd vss counter_tspc_keeper
Xbit3 d3   gck bit3 nbit3 vdd vss counter_tspc_keeper
Xbit4 d4   gck bit4 nbit4 vdd vss counter_tspc_keeper
Xbit5 d5   gck bit5 nbit5 vdd vss counter_tspc_keeper

* carry lookahead
* Every carry is at most two gates from the bits, so the next state settles
* well inside the 5 GHz cycle at the slow corner.
Np6  carry2_n bit0     vdd      vdd pmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, pmos_rvt L=20n)
Np7  carry2_n bit1     vdd      vdd pmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, pmos_rvt L=20n)
Nn6  carry2_n bit0     stack2_1 vss nmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, nmos_rvt L=20n)
Nn7  stack2_1 bit1     vss      vss nmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, nmos_rvt L=20n)
Np8  carry2   carry2_n vdd      vdd pmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, pmos_rvt L=20n)
Nn8  carry2   carry2_n vss      vss nmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, nmos_rvt L=20n)
Np9  carry3_n bit0     vdd      vdd pmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, pmos_rvt L=20n)
Np10 carry3_n bit1     vdd      vdd pmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, pmos_rvt L=20n)
Np11 carry3_n bit2     vdd      vdd pmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, pmos_rvt L=20n)
Nn9  carry3_n bit0     stack3_1 vss nmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, nmos_rvt L=20n)
Nn10 stack3_1 bit1     stack3_2 vss nmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, nmos_rvt L=20n)
Nn11 stack3_2 bit2     vss      vss nmos_rvt L=20n nfin=1  $ carry nand, one fin (delay table, nmos_rvt L=20n)
Np12 carry3   carry3_n vdd      vdd pmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, pmos_rvt L=20n)
Nn12 carry3   carry3_n vss      vss nmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, nmos_rvt L=20n)
Np13 upper2_n bit2     vdd      vdd pmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, pmos_rvt L=20n)
Np14 upper2_n bit3     vdd      vdd pmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, pmos_rvt L=20n)
Nn13 upper2_n bit2     stack4_1 vss nmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, nmos_rvt L=20n)
Nn14 stack4_1 bit3     vss      vss nmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, nmos_rvt L=20n)
Np15 upper3_n bit2     vdd      vdd pmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, pmos_rvt L=20n)
Np16 upper3_n bit3     vdd      vdd pmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, pmos_rvt L=20n)
Np17 upper3_n bit4     vdd      vdd pmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, pmos_rvt L=20n)
Nn15 upper3_n bit2     stack5_1 vss nmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, nmos_rvt L=20n)
Nn16 stack5_1 bit3     stack5_2 vss nmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, nmos_rvt L=20n)
Nn17 stack5_2 bit4     vss      vss nmos_rvt L=20n nfin=1  $ upper nand, one fin (delay table, nmos_rvt L=20n)
Np18 nor4     carry2_n vdd      vdd pmos_rvt L=20n nfin=2  $ carry nor, series pull-up at two fins (delay table, pmos_rvt L=20n)
Np19 carry4   upper2_n nor4     vdd pmos_rvt L=20n nfin=2  $ carry nor, series pull-up at two fins (delay table, pmos_rvt L=20n)
Nn18 carry4   carry2_n vss      vss nmos_rvt L=20n nfin=1  $ carry nor (delay table, nmos_rvt L=20n)
Nn19 carry4   upper2_n vss      vss nmos_rvt L=20n nfin=1  $ carry nor (delay table, nmos_rvt L=20n)
Np20 carry4_n carry4   vdd      vdd pmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, pmos_rvt L=20n)
Nn20 carry4_n carry4   vss      vss nmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, nmos_rvt L=20n)
Np21 nor5     carry2_n vdd      vdd pmos_rvt L=20n nfin=2  $ carry nor, series pull-up at two fins (delay table, pmos_rvt L=20n)
Np22 carry5   upper3_n nor5     vdd pmos_rvt L=20n nfin=2  $ carry nor, series pull-up at two fins (delay table, pmos_rvt L=20n)
Nn21 carry5   carry2_n vss      vss nmos_rvt L=20n nfin=1  $ carry nor (delay table, nmos_rvt L=20n)
Nn22 carry5   upper3_n vss      vss nmos_rvt L=20n nfin=1  $ carry nor (delay table, nmos_rvt L=20n)
Np23 carry5_n carry5   vdd      vdd pmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, pmos_rvt L=20n)
Nn23 carry5_n carry5   vss      vss nmos_rvt L=20n nfin=1  $ carry inverter, one fin (delay table, nmos_rvt L=20n)
Cw4  carry2_n vss {0.15f*cap_spread*wire_scale}
Cw5  carry2   vss {0.15f*cap_spread*wire_scale}
Cw6  carry3_n vss {0.15f*cap_spread*wire_scale}
Cw7  carry3   vss {0.15f*cap_spread*wire_scale}
Cw8  upper2_n vss {0.15f*cap_spread*wire_scale}
Cw9  upper3_n vss {0.15f*cap_spread*wire_scale}
Cw10 carry4   vss {0.15f*cap_spread*wire_scale}
Cw11 carry4_n vss {0.15f*cap_spread*wire_scale}
Cw12 carry5   vss {0.15f*cap_spread*wire_scale}
Cw13 carry5_n vss {0.15f*cap_spread*wire_scale}
Cw27 nor4     vss {0.15f*cap_spread*wire_scale}
Cw28 nor5     vss {0.15f*cap_spread*wire_scale}
Cw29 stack2_1 vss {0.15f*cap_spread*wire_scale}
Cw30 stack3_1 vss {0.15f*cap_spread*wire_scale}
Cw31 stack3_2 vss {0.15f*cap_spread*wire_scale}
Cw32 stack4_1 vss {0.15f*cap_spread*wire_scale}
Cw33 stack5_1 vss {0.15f*cap_spread*wire_scale}
Cw34 stack5_2 vss {0.15f*cap_spread*wire_scale}

* next-state select
* Each d is bit ? carry : carry_n, the inverse of the next bit, because the
* flop stores the inverse of its input.
Nn24 d1 bit1  bit0     vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np24 d1 nbit1 bit0     vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn25 d1 nbit1 nbit0    vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np25 d1 bit1  nbit0    vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn26 d2 bit2  carry2   vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np26 d2 nbit2 carry2   vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn27 d2 nbit2 carry2_n vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np27 d2 bit2  carry2_n vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn28 d3 bit3  carry3   vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np28 d3 nbit3 carry3   vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn29 d3 nbit3 carry3_n vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np29 d3 bit3  carry3_n vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn30 d4 bit4  carry4   vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np30 d4 nbit4 carry4   vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn31 d4 nbit4 carry4_n vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np31 d4 bit4  carry4_n vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn32 d5 bit5  carry5   vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np32 d5 nbit5 carry5   vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Nn33 d5 nbit5 carry5_n vss nmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, nmos_rvt L=20n)
Np33 d5 bit5  carry5_n vdd pmos_rvt L=20n nfin=1  $ pass gate into one flop input (delay table, pmos_rvt L=20n)
Cw14 d1 vss {0.15f*cap_spread*wire_scale}
Cw15 d2 vss {0.15f*cap_spread*wire_scale}
Cw16 d3 vss {0.15f*cap_spread*wire_scale}
Cw17 d4 vss {0.15f*cap_spread*wire_scale}
Cw18 d5 vss {0.15f*cap_spread*wire_scale}

* reference retimer and load clock
* The retimer and the half flop run on the ungated clock. The register then
* reloads the frozen count at every ref edge while the counter is gated, so
* no node of the capture path is left floating.
Xretime1 ref       clk retime1_n vdd vss counter_tspc
Xretime2 retime1_n clk retime2   vdd vss counter_tspc
Np34 retime1 retime1_n vdd vdd pmos_rvt L=20n nfin=1  $ clocks the half register only (delay table, pmos_rvt L=20n)
Nn34 retime1 retime1_n vss vss nmos_rvt L=20n nfin=1  $ clocks the half register only (delay table, nmos_rvt L=20n)
Np35 load_n  retime2   vdd vdd pmos_rvt L=20n nfin=1  $ first stage of the load clock buffer (delay table, pmos_rvt L=20n)
Nn35 load_n  retime2   vss vss nmos_rvt L=20n nfin=1  $ first stage of the load clock buffer (delay table, nmos_rvt L=20n)
Np36 load    load_n    vdd vdd pmos_rvt L=20n nfin=3  $ drives 28 register clock gates (delay table, pmos_rvt L=20n)
Nn36 load    load_n    vss vss nmos_rvt L=20n nfin=3  $ matched to the pull-up (delay table, nmos_rvt L=20n)
Cw19 retime1_n vss {0.15f*cap_spread*wire_scale}
Cw20 retime2   vss {0.15f*cap_spread*wire_scale}
Cw21 retime1   vss {0.15f*cap_spread*wire_scale}
Cw22 load_n    vss {0.15f*cap_spread*wire_scale}
Cw23 load      vss {0.15f*cap_spread*wire_scale}

* half-cycle flag
* The falling-edge flag is read by a register clocked on retime1, which rises
* half a cycle after the flag has settled and half a cycle before it can
* change. A third flop then loads it on the load clock with the count,
* because a flag that moved on retime1 could change within a few tens of
* picoseconds of the reference edge at which the logic reads it.
Xhalf1 ref          clkb    half_n       vdd vss counter_tspc
Xhalf2 half_n       retime1 half_early   vdd vss counter_tspc
Np37   half_early_n half_early vdd vdd pmos_rvt L=20n nfin=1  $ restores the polarity for the last flop (delay table, pmos_rvt L=20n)
Nn37   half_early_n half_early vss vss nmos_rvt L=20n nfin=1  $ restores the polarity for the last flop (delay table, nmos_rvt L=20n)
Xhalf3 half_early_n load    half         vdd vss counter_tspc
Cw24 half_n       vss {0.15f*cap_spread*wire_scale}
Cw25 half_early   vss {0.15f*cap_spread*wire_scale}
Cw26 half_early_n vss {0.15f*cap_spread*wire_scale}

* count register
Xregister0 nbit0 load count0 vdd vss counter_tspc
Xregister1 nbit1 load count1 vdd vss counter_tspc
Xregister2 nbit2 load count2 vdd vss counter_tspc
Xregister3 nbit3 load count3 vdd vss counter_tspc
Xregister4 nbit4 load count4 vdd vss counter_tspc
Xregister5 nbit5 load count5 vdd vss counter_tspc

.ends counter
