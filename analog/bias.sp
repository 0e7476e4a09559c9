* ---------------------------------------------------------------------------
* bias.sp               resistor-defined current reference for the DCO
* ---------------------------------------------------------------------------

.subckt bias en vbp vdd vss

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------

Nenp   en_b  en    vdd   vdd  pmos_rvt L=20n nfin=1    $ drives three small gates, delay table, rvt L=20n
Nenn   en_b  en    vss   vss  nmos_rvt L=20n nfin=1    $ as Nenp

* off state, leakage only
Nclp   vpc   en    vdd   vdd  pmos_rvt L=20n nfin=1    $ clamps the core PMOS gates, leakage is all it fights
Nclo   vbp   en    vdd   vdd  pmos_rvt L=20n nfin=2    $ pulls the 64-fin bias line up within a few ns
Ncln   vbn   en_b  vss   vss  nmos_rvt L=20n nfin=1    $ clamps the NMOS mirror gates

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* Nn1 and Nn2 run in weak inversion at 1.25 uA a fin, so Rsrc sees
* n*Vt*ln(8), about 70 mV. The drop is proportional to absolute temperature
* and the corners pair hot with high resistance, so the current stays near
* 20 uA at all three. Slow and cold gives the least (about 13 uA).

Np1    vbn   vpc   vdd   vdd  pmos_rvt L=40n nfin=5    $ 1 uA a fin near threshold, gm/ID table, pmos_rvt L=40n
Np2    vpc   vpc   vdd   vdd  pmos_rvt L=40n nfin=5    $ matched to Np1
Nn1    vbn   vbn   vss   vss  nmos_rvt L=40n nfin=4    $ gm/ID near 20, gm/ID table, nmos_rvt L=40n
Nn2    vpc   vbn   nsrc  vss  nmos_rvt L=40n nfin=32   $ eight times Nn1
Rsrc   nsrc  vss   {14k*res_spread}                   $ 5 uA a branch

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* A ratioed inverter senses vbn. With the core off, kick rises and Nkick
* draws current from vpc into vbn. Once the core runs, Nsn wins and kick
* settles at a few mV.

Nsup   sup   en_b  vdd   vdd  pmos_rvt L=20n nfin=1    $ cuts the sense leg while en is low
Nsp    kick  vbn   sup   vdd  pmos_rvt L=40n nfin=1    $ weak pull-up, about 1 uA once running
Nsn    kick  vbn   vss   vss  nmos_rvt L=40n nfin=8    $ twice Nn1, so kick falls as soon as the core runs
Nsr    kick  en_b  vss   vss  nmos_rvt L=20n nfin=1    $ holds kick low while en is low
Nkick  vpc   kick  vbn   vss  nmos_rvt L=20n nfin=1    $ a few uA of start current is enough

* ---------------------------------------------------------------------------
* Output mirror
* ---------------------------------------------------------------------------

Nn3    vbp   vbn   vss   vss  nmos_rvt L=40n nfin=16   $ four times Nn1, 20 uA
Np3    vbp   vbp   vdd   vdd  pmos_rvt L=40n nfin=20   $ 1 uA a fin, the unit of the DCO mirror

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------

Cw1    en_b  vss   {0.15f*cap_spread*wire_scale}
Cw2    vpc   vss   {0.15f*cap_spread*wire_scale}
Cw3    vbn   vss   {0.15f*cap_spread*wire_scale}
Cw4    nsrc  vss   {0.15f*cap_spread*wire_scale}
Cw5    sup   vss   {0.15f*cap_spread*wire_scale}
Cw6    kick  vss   {0.15f*cap_spread*wire_scale}

.ends bias
