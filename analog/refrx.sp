* ---------------------------------------------------------------------------
* refrx.sp              AC-coupled reference clock receiver
* ---------------------------------------------------------------------------

.subckt refrx ref_in en ref vdd vss

* ---------------------------------------------------------------------------
* Coupling and self-bias
* ---------------------------------------------------------------------------
* Rfb*Ccpl is 8 ns. Between edges the input decays towards the output rail,
* and with a shorter constant it would reach the trip point inside the 2 ns
* half period at the fast corner (80 mV of margin are left there). From a
* start with no offset, the delay is within about 1 ps of its final value
* after 20 ns.

Ccpl   ref_in  xin   {100f*cap_spread}                 $ large against the 1 fF stage input, so little swing is lost
Rfb    xin     xout  {80k*res_spread}                  $ with Ccpl sets the 8 ns constant

Nx1p   xout    xin   vdd   vdd  pmos_rvt L=20n nfin=2   $ trip near vdd/2, gm/ID table, pmos_rvt L=20n
Nx1n   xout    xin   xfoot vss  nmos_rvt L=20n nfin=2   $ matched to Nx1p, gm/ID table, nmos_rvt L=20n
Nfoot  xfoot   en    vss   vss  nmos_rvt L=20n nfin=4   $ twice Nx1n, costs little gain
Nhold  xout    en    vdd   vdd  pmos_rvt L=20n nfin=1   $ parks xout high, so ref is low while en is low

* ---------------------------------------------------------------------------
* Output chain
* ---------------------------------------------------------------------------

Nx2p   x2      xout  vdd   vdd  pmos_rvt L=20n nfin=2   $ squares the first stage, delay table, rvt L=20n
Nx2n   x2      xout  vss   vss  nmos_rvt L=20n nfin=2   $ as Nx2p
Nx3p   x3      x2    vdd   vdd  pmos_rvt L=20n nfin=6   $ fan-out near three, PMOS wider for the slow corner
Nx3n   x3      x2    vss   vss  nmos_rvt L=20n nfin=4   $ fan-out near three
Nx4p   ref     x3    vdd   vdd  pmos_rvt L=20n nfin=16  $ about 6 fF of samplers, gates and wire
Nx4n   ref     x3    vss   vss  nmos_rvt L=20n nfin=12  $ as Nx4p, NMOS is the stronger device

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------

Cw1    xin     vss   {0.15f*cap_spread*wire_scale}
Cw2    xout    vss   {0.15f*cap_spread*wire_scale}
Cw3    xfoot   vss   {0.15f*cap_spread*wire_scale}
Cw4    x2      vss   {0.15f*cap_spread*wire_scale}
Cw5    x3      vss   {0.15f*cap_spread*wire_scale}

.ends refrx
