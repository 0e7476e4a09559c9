* ---------------------------------------------------------------------------
* outbuf.sp             gated output clock buffer for the SoC root
* ---------------------------------------------------------------------------

.subckt outbuf in en out vdd vss

* ---------------------------------------------------------------------------
* Gate
* ---------------------------------------------------------------------------
* in sits on the upper NMOS, next to the output, so the clock path does not
* wait for the stack node to discharge.

Ngp1   gated   in     vdd    vdd  pmos_rvt L=20n nfin=2   $ light load on the phase buffer, delay table, rvt L=20n
Ngp2   gated   en     vdd    vdd  pmos_rvt L=20n nfin=2   $ holds gated high while en is low
Ngn1   gated   in     stack  vss  nmos_rvt L=20n nfin=3   $ stacked pair sized for equal edges
Ngn2   stack   en     vss    vss  nmos_rvt L=20n nfin=3   $ as Ngn1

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

Cw1    gated   vss    {0.15f*cap_spread*wire_scale}
Cw2    stack   vss    {0.15f*cap_spread*wire_scale}
Cw3    drive1  vss    {0.15f*cap_spread*wire_scale}
Cw4    drive2  vss    {0.15f*cap_spread*wire_scale}

.ends outbuf
