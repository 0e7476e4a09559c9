* ----------------------------------------------------------------------------
* sampler.sp          StrongARM phase sampler with NAND SR latch
* ----------------------------------------------------------------------------

.subckt sampler clk inp inn q qb vdd vss

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------

* tail and input pair
Ntail  tail clk  vss  vss nmos_rvt L=20n nfin=3  $ sets the regeneration start, gm/ID table, nmos_rvt L=20n
Ninp   xp   inp  tail vss nmos_lvt L=20n nfin=2  $ lvt for gm at 0.35 V common mode and 0.665 V supply, gm/ID table, nmos_lvt L=20n
Ninn   xn   inn  tail vss nmos_lvt L=20n nfin=2  $ two fins keep kickback on the 1 to 2 fF phase nets small, gm/ID table, nmos_lvt L=20n

* cross-coupled latch
Nlatp  sn   rn   xp   vss nmos_rvt L=20n nfin=2  $ latch gm, gm/ID table, nmos_rvt L=20n
Nlatn  rn   sn   xn   vss nmos_rvt L=20n nfin=2  $ latch gm, gm/ID table, nmos_rvt L=20n
Nldp   sn   rn   vdd  vdd pmos_rvt L=20n nfin=2  $ restores the high side, gm/ID table, pmos_rvt L=20n
Nldn   rn   sn   vdd  vdd pmos_rvt L=20n nfin=2  $ restores the high side, gm/ID table, pmos_rvt L=20n

* precharge
* xp and xn are precharged too. Left to the latch devices alone they float
* during the 2 ns low phase, kicked by the 4 GHz ring on the input gates,
* which costs the loop simulation most of its time.
Nprs   sn   clk  vdd  vdd pmos_rvt L=20n nfin=1  $ resets sn within the 2 ns low phase, gm/ID table, pmos_rvt L=20n
Nprr   rn   clk  vdd  vdd pmos_rvt L=20n nfin=1  $ resets rn within the 2 ns low phase, gm/ID table, pmos_rvt L=20n
Nprxp  xp   clk  vdd  vdd pmos_rvt L=20n nfin=1  $ holds xp while the ring drives the input pair, gm/ID table, pmos_rvt L=20n
Nprxn  xn   clk  vdd  vdd pmos_rvt L=20n nfin=1  $ holds xn while the ring drives the input pair, gm/ID table, pmos_rvt L=20n

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------

* sn and rn drive the grounded NMOS of each NAND. That device is fully on with
* both ends low in either held state, so the load on sn and rn does not depend
* on the last decision. On the upper device it would bias the next decision
* toward the held state.

* q side
Nqp1   q    sn   vdd  vdd pmos_rvt L=20n nfin=1  $ output is read 2 ns later, minimum size, gm/ID table, pmos_rvt L=20n
Nqp2   q    qb   vdd  vdd pmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, pmos_rvt L=20n
Nqn1   q    qb   qs   vss nmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, nmos_rvt L=20n
Nqn2   qs   sn   vss  vss nmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, nmos_rvt L=20n

* qb side
Nbp1   qb   rn   vdd  vdd pmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, pmos_rvt L=20n
Nbp2   qb   q    vdd  vdd pmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, pmos_rvt L=20n
Nbn1   qb   q    qbs  vss nmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, nmos_rvt L=20n
Nbn2   qbs  rn   vss  vss nmos_rvt L=20n nfin=1  $ minimum size, gm/ID table, nmos_rvt L=20n

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------

Cwtail tail vss {0.15f*cap_spread*wire_scale}
Cwxp   xp   vss {0.15f*cap_spread*wire_scale}
Cwxn   xn   vss {0.15f*cap_spread*wire_scale}
Cwsn   sn   vss {0.15f*cap_spread*wire_scale}
Cwrn   rn   vss {0.15f*cap_spread*wire_scale}
Cwqs   qs   vss {0.15f*cap_spread*wire_scale}
Cwqbs  qbs  vss {0.15f*cap_spread*wire_scale}

.ends sampler
