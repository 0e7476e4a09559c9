* ---------------------------------------------------------------------------
* vref.sp               supply-independent reference for the ring regulator
* ---------------------------------------------------------------------------

.subckt vref en vref vdd vss

* ---------------------------------------------------------------------------
* Enable and start pulse
* ---------------------------------------------------------------------------
* pre is high for about 55 ns after en rises and shorts the filter
* resistor. bst is high for the first 33 ns of it, while a wide copy of
* the output branch helps to charge the filter capacitor. The last 22 ns
* let vlow and Cflt agree at the final level of vref, on which vlow
* depends by about 5%.

Nenp    enb    en     vdd    vdd  pmos_rvt L=20n nfin=1    $ three small gate loads, delay table, rvt L=20n
Nenn    enb    en     vss    vss  nmos_rvt L=20n nfin=1
Rdl     en     endl   {275k*res_spread}                    $ with Cdl about 55 ns
Cdl     endl   vss    {200f*cap_spread}
Ndlp    endlb  endl   vdd    vdd  pmos_rvt L=20n nfin=1    $ slow input edge, smallest device
Ndln    endlb  endl   vss    vss  nmos_rvt L=20n nfin=1
Npr1    pren   en     vdd    vdd  pmos_rvt L=20n nfin=1    $ pren low while en is high and endl still low
Npr2    pren   endlb  vdd    vdd  pmos_rvt L=20n nfin=1
Npr3    pren   en     nprs   vss  nmos_rvt L=20n nfin=2
Npr4    nprs   endlb  vss    vss  nmos_rvt L=20n nfin=2
Nprp    pre    pren   vdd    vdd  pmos_rvt L=20n nfin=2    $ true phase for the NMOS side of the gates
Nprn    pre    pren   vss    vss  nmos_rvt L=20n nfin=2

Rdb     en     endb   {165k*res_spread}                    $ with Cdb about 33 ns
Cdb     endb   vss    {200f*cap_spread}
Ndbp    endbb  endb   vdd    vdd  pmos_rvt L=20n nfin=1    $ as Ndlp
Ndbn    endbb  endb   vss    vss  nmos_rvt L=20n nfin=1
Nbs1    bstn   en     vdd    vdd  pmos_rvt L=20n nfin=1    $ bstn low while en is high and endb still low
Nbs2    bstn   endbb  vdd    vdd  pmos_rvt L=20n nfin=1
Nbs3    bstn   en     nbss   vss  nmos_rvt L=20n nfin=2
Nbs4    nbss   endbb  vss    vss  nmos_rvt L=20n nfin=2
Nbsp    bst    bstn   vdd    vdd  pmos_rvt L=20n nfin=2    $ true phase for the NMOS side of the gates
Nbsn    bst    bstn   vss    vss  nmos_rvt L=20n nfin=2

* off state, leakage only
Npo     vamp   en     vdd    vdd  pmos_rvt L=20n nfin=4    $ pass device off while disabled
Ncln    vbn    enb    vss    vss  nmos_rvt L=20n nfin=1    $ clamps the core's NMOS gates
Nclr    vref   enb    vss    vss  nmos_rvt L=20n nfin=1    $ keeps vref from floating up with the supply

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* A weak-inversion beta multiplier runs from vref itself, so the supply
* reaches it only through the buffer's rejection. Rsrc sees n*Vt*ln(8),
* about 60 mV, so the branch current is PTAT over a kit resistor.

Np1     vbn    vpc    vref   vref pmos_lvt L=40n nfin=4    $ 0.5 uA a fin, lvt leaves headroom under vref
Np2     vpc    vpc    vref   vref pmos_lvt L=40n nfin=4    $ matched to Np1
Nn1     vbn    vbn    vss    vss  nmos_rvt L=40n nfin=4    $ 0.5 uA a fin, weak inversion
Nn2     vpc    vbn    nsrc   vss  nmos_rvt L=40n nfin=32   $ eight times Nn1
Rsrc    nsrc   vss    {30k*res_spread}                     $ 2 uA a branch

* ---------------------------------------------------------------------------
* Output branch
* ---------------------------------------------------------------------------
* vlow is the threshold term of Nd plus the PTAT drop on Rptat, a ratio of
* kit resistors times n*Vt*ln(8). Nd runs near 1 uA a fin, where its
* gate voltage holds within a few mV over the three corners.

Np3     vlow   vpc    vref   vref pmos_lvt L=40n nfin=20   $ 10 uA, so vlow drives Cflt through about 6 kohm
Rptat   vlow   nd     {3k*res_spread}                      $ sets the PTAT share, so the drift
Nd      nd     nd     vss    vss  nmos_rvt L=40n nfin=10   $ 1 uA a fin

* ---------------------------------------------------------------------------
* Filter and precharge
* ---------------------------------------------------------------------------
* The branch alone would charge Cflt too slowly. During bst a four times
* copy of it, at the same current density, joins vlow. Rflt is shorted
* during pre.

Rflt    vlow   vflt   {8000k*res_spread}                   $ corner near 10 kHz, gate leakage drops about 25 uV
Cflt    vflt   vss    {2p*cap_spread}                      $ resistor noise falls as 1/(C sqrt(R)) above the corner

Ntbn    vpb    bst    vpc    vss  nmos_lvt L=20n nfin=1    $ connects the copy's gate to vpc during bst
Ntbp    vpb    bstn   vpc    vref pmos_lvt L=20n nfin=1
Nbof    vpb    bst    vref   vref pmos_lvt L=20n nfin=1    $ holds the copy off after bst
Npb     vbst   vpb    vref   vref pmos_lvt L=40n nfin=80   $ four times Np3, small enough that its load leaves vref near its final value
Rbst    vbst   ndb    {750*res_spread}                     $ Rptat over four
Ndb     ndb    ndb    vss    vss  nmos_rvt L=40n nfin=40   $ four times Nd
Ntfn    vlow   bst    vbst   vss  nmos_lvt L=20n nfin=8    $ joins the copy to vlow, whose low impedance takes its leakage once off
Ntfp    vlow   bstn   vbst   vdd  pmos_lvt L=20n nfin=8
Nshn    vflt   pre    vlow   vss  nmos_lvt L=20n nfin=32   $ shorts Rflt during pre, both types at 0.38 V
Nshp    vflt   pren   vlow   vdd  pmos_lvt L=20n nfin=32

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* Until vlow nears its level, kick pulls the pass gate down, so vref sits
* near the supply and the core starts with full headroom, and Nkick draws
* start current from vpc into vbn. Once vlow passes about 0.3 V, Nsn wins,
* kick settles at a few mV and the buffer takes vref down to its level.

Nsup    sup    enb    vdd    vdd  pmos_rvt L=20n nfin=1    $ cuts the sense leg while en is low
Nsp     kick   vlow   sup    vdd  pmos_rvt L=40n nfin=1    $ weak pull-up, under 1 uA once running
Nsn     kick   vlow   vss    vss  nmos_rvt L=40n nfin=8    $ trips near 0.3 V, below the 0.38 V of vlow
Nsr     kick   enb    vss    vss  nmos_rvt L=20n nfin=1    $ holds kick low while en is low
Nkick   vpc    kick   vbn    vss  nmos_rvt L=20n nfin=1    $ a few uA of start current is enough
Nkamp   vamp   kick   vss    vss  nmos_rvt L=20n nfin=8    $ pulls the pass gate down within a few ns against Cc

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
* Non-inverting gain of 1 + Rtop/Rbot. The capacitors across the divider
* hold the same ratio, so its resistor noise is shunted at high frequency
* and the feedback factor stays flat.

Nta     at     vbn    vss    vss  nmos_rvt L=40n nfin=100  $ 50 uA tail, 25 times Nn1
Na1     ad     vfb    at     vss  nmos_lvt L=40n nfin=50   $ 0.5 uA a fin, lvt keeps the tail in saturation
Na2     vamp   vflt   at     vss  nmos_lvt L=40n nfin=50   $ matched to Na1
Nl1     ad     ad     vdd    vdd  pmos_lvt L=40n nfin=25   $ 1 uA a fin as in the pass device, so the balanced output sits at its gate voltage
Nl2     vamp   ad     vdd    vdd  pmos_lvt L=40n nfin=25   $ matched to Nl1
Cc      vamp   vref   {1.5p*cap_spread}                    $ Miller pole splitting

Npass   vref   vamp   vdd    vdd  pmos_lvt L=40n nfin=280  $ about 1 uA a fin with the DAC's 255 uA

Rtop    vref   vfb    {600k*res_spread}                    $ gain 1.6
Rbot    vfb    vss    {1000k*res_spread}
Ctop    vref   vfb    {5p*cap_spread}                      $ Rtop Ctop equals Rbot Cbot
Cbot    vfb    vss    {3p*cap_spread}

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------

Cwenb     enb    vss    {0.15f*cap_spread*wire_scale}
Cwendl    endl   vss    {0.15f*cap_spread*wire_scale}
Cwendlb   endlb  vss    {0.15f*cap_spread*wire_scale}
Cwpren    pren   vss    {0.15f*cap_spread*wire_scale}
Cwpre     pre    vss    {0.15f*cap_spread*wire_scale}
Cwnprs    nprs   vss    {0.15f*cap_spread*wire_scale}
Cwendb    endb   vss    {0.15f*cap_spread*wire_scale}
Cwendbb   endbb  vss    {0.15f*cap_spread*wire_scale}
Cwbstn    bstn   vss    {0.15f*cap_spread*wire_scale}
Cwbst     bst    vss    {0.15f*cap_spread*wire_scale}
Cwnbss    nbss   vss    {0.15f*cap_spread*wire_scale}
Cwvbn     vbn    vss    {0.15f*cap_spread*wire_scale}
Cwvpc     vpc    vss    {0.15f*cap_spread*wire_scale}
Cwnsrc    nsrc   vss    {0.15f*cap_spread*wire_scale}
Cwvlow    vlow   vss    {0.15f*cap_spread*wire_scale}
Cwnd      nd     vss    {0.15f*cap_spread*wire_scale}
Cwvflt    vflt   vss    {0.15f*cap_spread*wire_scale}
Cwvpb     vpb    vss    {0.15f*cap_spread*wire_scale}
Cwvbst    vbst   vss    {0.15f*cap_spread*wire_scale}
Cwndb     ndb    vss    {0.15f*cap_spread*wire_scale}
Cwsup     sup    vss    {0.15f*cap_spread*wire_scale}
Cwkick    kick   vss    {0.15f*cap_spread*wire_scale}
Cwat      at     vss    {0.15f*cap_spread*wire_scale}
Cwad      ad     vss    {0.15f*cap_spread*wire_scale}
Cwvamp    vamp   vss    {0.15f*cap_spread*wire_scale}
Cwvfb     vfb    vss    {0.15f*cap_spread*wire_scale}

.ends vref
