* ---------------------------------------------------------------------------
* outbuf.sp             gated output clock buffer for the SoC root
* ---------------------------------------------------------------------------

.subckt outbuf in en run out vdd vss

* ---------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------
* The gate takes the clock two inverters late, so the enable latch has
* closed before the gate sees a rising edge. in_late_n opens the latch's
* pull-down only after the gate has seen the falling edge.

Nc1p   in_n      in        vdd       vdd  pmos_rvt L=20n nfin=2   $ phase buffer sees 3 + 3 fins with the latch, as an INVx1 dummy, delay table, rvt L=20n
Nc1n   in_n      in        vss       vss  nmos_rvt L=20n nfin=2   $ as Nc1p
Nc2p   in_late   in_n      vdd       vdd  pmos_rvt L=20n nfin=2   $ gate clock pair and retiming latch are 9 fins, fan-out near two, delay table, rvt L=20n
Nc2n   in_late   in_n      vss       vss  nmos_rvt L=20n nfin=2   $ as Nc2p
Nc3p   in_late_n in_late   vdd       vdd  pmos_rvt L=20n nfin=1   $ drives three latch gates, delay table, rvt L=20n
Nc3n   in_late_n in_late   vss       vss  nmos_rvt L=20n nfin=1   $ as Nc3p

* ---------------------------------------------------------------------------
* Retiming latch
* ---------------------------------------------------------------------------
* out_en is asynchronous to the clock, so a single latch can be caught
* mid-swing as it closes and hand the gate a late edge. This latch is
* transparent while in_late is high and closes on its falling edge, which
* leaves the low phase for it to settle before the enable latch closes.

Nr1p   sync_up   en        vdd       vdd  pmos_rvt L=20n nfin=1   $ one fin keeps the load on the logic's cell small, delay table, rvt L=20n
Nr2p   sync_n    in_late_n sync_up   vdd  pmos_rvt L=20n nfin=1   $ clocked pull-up, one fin, delay table, rvt L=20n
Nr3n   sync_n    in_late   sync_dn   vss  nmos_rvt L=20n nfin=1   $ clocked pull-down, one fin, delay table, rvt L=20n
Nr4n   sync_dn   en        vss       vss  nmos_rvt L=20n nfin=1   $ as Nr1p
Nr5p   en_sync   sync_n    vdd       vdd  pmos_rvt L=20n nfin=1   $ drives 4 fins, delay table, rvt L=20n
Nr5n   en_sync   sync_n    vss       vss  nmos_rvt L=20n nfin=1   $ as Nr5p
Nr6p   hold_up   en_sync   vdd       vdd  pmos_rvt L=20n nfin=1   $ keeper, one fin, delay table, rvt L=20n
Nr7p   sync_n    in_late   hold_up   vdd  pmos_rvt L=20n nfin=1   $ keeps while in_late is low, delay table, rvt L=20n
Nr8n   sync_n    in_late_n hold_dn   vss  nmos_rvt L=20n nfin=1   $ as Nr7p
Nr9n   hold_dn   en_sync   vss       vss  nmos_rvt L=20n nfin=1   $ keeper, one fin, delay table, rvt L=20n

* ---------------------------------------------------------------------------
* Enable latch
* ---------------------------------------------------------------------------
* Transparent while the clock is low. The pull-up, which disables, closes
* on in itself, the earliest sign of a rising edge. The keeper is clocked
* in step with the input stage, so the two never fight.

Nl1p   latch_up  en_sync   vdd       vdd  pmos_rvt L=20n nfin=1   $ one fin, delay table, rvt L=20n
Nl2p   latch_n   in        latch_up  vdd  pmos_rvt L=20n nfin=1   $ one fin on the phase buffer, delay table, rvt L=20n
Nl3n   latch_n   in_n      latch_dn1 vss  nmos_rvt L=20n nfin=1   $ closes one inverter after the rising edge, delay table, rvt L=20n
Nl4n   latch_dn1 in_late_n latch_dn2 vss  nmos_rvt L=20n nfin=1   $ opens after the gate has seen the falling edge, delay table, rvt L=20n
Nl5n   latch_dn2 en_sync   vss       vss  nmos_rvt L=20n nfin=1   $ as Nl1p
Nh1p   en_held   latch_n   vdd       vdd  pmos_rvt L=20n nfin=2   $ gate enable pair and keeper are 7 fins, delay table, rvt L=20n
Nh1n   en_held   latch_n   vss       vss  nmos_rvt L=20n nfin=2   $ as Nh1p
Nk1p   keep_up   en_held   vdd       vdd  pmos_rvt L=20n nfin=1   $ keeper, one fin, delay table, rvt L=20n
Nk2p   latch_n   in_n      keep_up   vdd  pmos_rvt L=20n nfin=1   $ keeps while in_n is low, delay table, rvt L=20n
Nk3n   latch_n   in        keep_dn   vss  nmos_rvt L=20n nfin=1   $ keeps while in is high, one fin on the phase buffer, delay table, rvt L=20n
Nk4n   keep_dn   en_held   vss       vss  nmos_rvt L=20n nfin=1   $ keeper, one fin, delay table, rvt L=20n

* clear while the ring is held
* The latch powers up in either state. While run (the DCO's enable) is low
* the ring holds p4 high, so the clock is static and forcing the latch to
* disable cuts no pulse.
Ncl1p  latch_n   run       vdd       vdd  pmos_rvt L=20n nfin=2   $ two fins beat the one-fin keeper's two-high pull-down, delay table, rvt L=20n

* ---------------------------------------------------------------------------
* Gate
* ---------------------------------------------------------------------------
* in_late sits on the upper NMOS, next to the output, so the clock path does
* not wait for the stack node to discharge.

Ngp1   gated   in_late  vdd    vdd  pmos_rvt L=20n nfin=2   $ light load on the clock inverter, delay table, rvt L=20n
Ngp2   gated   en_held  vdd    vdd  pmos_rvt L=20n nfin=2   $ holds gated high while en_held is low
Ngn1   gated   in_late  stack  vss  nmos_rvt L=20n nfin=3   $ stacked pair sized for equal edges
Ngn2   stack   en_held  vss    vss  nmos_rvt L=20n nfin=3   $ as Ngn1

* ---------------------------------------------------------------------------
* Taper
* ---------------------------------------------------------------------------

Na1p   drive1  gated  vdd    vdd  pmos_rvt L=20n nfin=6   $ fan-out near three, delay table, rvt L=20n
Na1n   drive1  gated  vss    vss  nmos_rvt L=20n nfin=5   $ PMOS a little wider for equal edges
Na2p   drive2  drive1 vdd    vdd  pmos_rvt L=20n nfin=20  $ fan-out near three
Na2n   drive2  drive1 vss    vss  nmos_rvt L=20n nfin=16  $ as Na2p
Na3p   out     drive2 vdd    vdd  pmos_rvt L=20n nfin=64  $ 30 fF root and wire at the slow corner, delay table, rvt L=20n
Na3n   out     drive2 vss    vss  nmos_rvt L=20n nfin=48  $ as Na3p

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------

Cw1    gated     vss    {0.15f*cap_spread*wire_scale}
Cw2    stack     vss    {0.15f*cap_spread*wire_scale}
Cw3    drive1    vss    {0.15f*cap_spread*wire_scale}
Cw4    drive2    vss    {0.15f*cap_spread*wire_scale}
Cw5    in_n      vss    {0.15f*cap_spread*wire_scale}
Cw6    in_late   vss    {0.15f*cap_spread*wire_scale}
Cw7    in_late_n vss    {0.15f*cap_spread*wire_scale}
Cw8    latch_up  vss    {0.15f*cap_spread*wire_scale}
Cw9    latch_n   vss    {0.15f*cap_spread*wire_scale}
Cw10   latch_dn1 vss    {0.15f*cap_spread*wire_scale}
Cw11   latch_dn2 vss    {0.15f*cap_spread*wire_scale}
Cw12   en_held   vss    {0.15f*cap_spread*wire_scale}
Cw13   keep_up   vss    {0.15f*cap_spread*wire_scale}
Cw14   keep_dn   vss    {0.15f*cap_spread*wire_scale}
Cw15   sync_up   vss    {0.15f*cap_spread*wire_scale}
Cw16   sync_n    vss    {0.15f*cap_spread*wire_scale}
Cw17   sync_dn   vss    {0.15f*cap_spread*wire_scale}
Cw18   en_sync   vss    {0.15f*cap_spread*wire_scale}
Cw19   hold_up   vss    {0.15f*cap_spread*wire_scale}
Cw20   hold_dn   vss    {0.15f*cap_spread*wire_scale}

.ends outbuf
