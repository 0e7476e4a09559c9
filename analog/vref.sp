* ---------------------------------------------------------------------------
* vref.sp               supply-independent reference for the ring regulator
* ---------------------------------------------------------------------------

.subckt vref en vref vdd vss

* ---------------------------------------------------------------------------
* Enable and start pulse
* ---------------------------------------------------------------------------
* pre is high for about 60 ns after en rises (ss 85 ns, ff 40 ns) and
* shorts the filter resistor. bst is high for about the first half of it,
* while the core runs from the supply. Both delays follow the resistor
* and capacitor spread, so the later parts of the start are sized for ff.

Nenp    enb    en     vdd    vdd  pmos_rvt L=20n nfin=1    $ three small gate loads, delay table, rvt L=20n
Nenn    enb    en     vss    vss  nmos_rvt L=20n nfin=1
Rdl     en     endl   {415k*res_spread}                    $ with Cdl about 60 ns, vref settled before the end at ff
Cdl     endl   vss    {200f*cap_spread}
Ndlp    endlb  endl   vdd    vdd  pmos_rvt L=20n nfin=1    $ slow input edge, smallest device
Ndln    endlb  endl   vss    vss  nmos_rvt L=20n nfin=1
Npr1    pren   en     vdd    vdd  pmos_rvt L=20n nfin=1    $ pren low while en is high and endl still low
Npr2    pren   endlb  vdd    vdd  pmos_rvt L=20n nfin=1
Npr3    pren   en     nprs   vss  nmos_rvt L=20n nfin=2
Npr4    nprs   endlb  vss    vss  nmos_rvt L=20n nfin=2
Nprp    pre    pren   vdd    vdd  pmos_rvt L=20n nfin=2    $ true phase for the NMOS side of the gates
Nprn    pre    pren   vss    vss  nmos_rvt L=20n nfin=2

Rdb     en     endb   {200k*res_spread}                    $ with Cdb about 30 ns
Cdb     endb   vss    {200f*cap_spread}
Ndbp    endbb  endb   vdd    vdd  pmos_rvt L=20n nfin=1    $ as Ndlp
Ndbn    endbb  endb   vss    vss  nmos_rvt L=20n nfin=1
Nbs1    bstn   en     vdd    vdd  pmos_rvt L=20n nfin=1    $ bstn low while en is high and endb still low
Nbs2    bstn   endbb  vdd    vdd  pmos_rvt L=20n nfin=1
Nbs3    bstn   en     nbss   vss  nmos_rvt L=20n nfin=2
Nbs4    nbss   endbb  vss    vss  nmos_rvt L=20n nfin=2
Nbsp    bst    bstn   vdd    vdd  pmos_rvt L=20n nfin=2    $ true phase
Nbsn    bst    bstn   vss    vss  nmos_rvt L=20n nfin=2

* off state, leakage only
Npo     vamp   en     vdd    vdd  pmos_rvt L=20n nfin=8    $ pass device off while disabled
Ncln    vbn    enb    vss    vss  nmos_rvt L=20n nfin=1    $ clamps the core's NMOS gates
Nclr    vref   enb    vss    vss  nmos_rvt L=20n nfin=1    $ keeps vref from floating up with the supply

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* A weak-inversion beta multiplier runs from vcore. Once started, vcore
* is vref itself, so the supply reaches the core only through the
* buffer's rejection. Rsrc sees n*Vt*ln(8), about 60 mV, so the branch
* current is PTAT over a kit resistor.
*
* While kick or bst is high, vcore is the supply instead. A core on vref
* during the start lost its headroom whenever vref dipped, vlow and the
* buffer's target fell with it, and at ss the start latched low. The
* switch to vref at the end of bst moves vlow by a few mV, which the
* rest of pre lets Cflt follow.

Ncs1    vcore  bstn   vdd    vdd  pmos_lvt L=20n nfin=16   $ core from the supply during bst
Ncs2    vcore  bst    vref   vref pmos_lvt L=20n nfin=64   $ core from vref after bst, about 6 mV of drop

Np1     vbn    vpc    vcore  vcore pmos_lvt L=40n nfin=4    $ 0.5 uA a fin, lvt leaves headroom under vref
Np2     vpc    vpc    vcore  vcore pmos_lvt L=40n nfin=4    $ matched to Np1
Nn1     vbn    vbn    vss    vss  nmos_rvt L=40n nfin=4    $ 0.5 uA a fin, weak inversion
Nn2     vpc    vbn    nsrc   vss  nmos_rvt L=40n nfin=32   $ eight times Nn1
Rsrc    nsrc   vss    {30k*res_spread}                     $ 2 uA a branch

* ---------------------------------------------------------------------------
* Output branch
* ---------------------------------------------------------------------------
* vlow is the threshold term of Nd plus the PTAT drop on Rptat, a ratio of
* kit resistors times n*Vt*ln(8). Nd runs near 1 uA a fin, where its
* gate voltage holds within a few mV over the three corners.

Np3     vlow   vpc    vcore  vcore pmos_lvt L=40n nfin=60   $ 30 uA, so vlow precharges Cflt through about 2.5 kohm
Rptat   vlow   nd     {1k*res_spread}                      $ PTAT share against the falling gate voltage of Nd
Nd      nd     nd     vss    vss  nmos_rvt L=40n nfin=30   $ 1 uA a fin

* ---------------------------------------------------------------------------
* Filter and precharge
* ---------------------------------------------------------------------------
* During pre Rflt is shorted, so Cflt charges from vlow through about
* 2.5 kohm.

Rflt    vlow   vflt   {8000k*res_spread}                   $ corner near 10 kHz, gate leakage drops about 25 uV
Cflt    vflt   vss    {2p*cap_spread}                      $ resistor noise falls as 1/(C sqrt(R)) above the corner

Nshn    vflt   pre    vlow   vss  nmos_lvt L=20n nfin=32   $ shorts Rflt during pre, both types at 0.38 V
Nshp    vflt   pren   vlow   vdd  pmos_lvt L=20n nfin=32

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* Until vlow passes about 0.3 V, kick holds the core on the supply, Nkick
* draws start current from vpc into vbn and Nkch charges Cflt. Then Nsn
* wins and kick settles at a few mV. Without Nkch the 20 uA branch of ss
* at -40 C charged Cflt too late, bst ended with vref still low and the
* start latched. The buffer needs no help: its tail runs from the
* core, and with vfb below vflt it turns the pass device on. If the core
* ever stops, kick returns it to the supply and starts it again.

Nsup    sup    enb    vdd    vdd  pmos_rvt L=20n nfin=1    $ cuts the sense leg while en is low
Nsp     kick   vlow   sup    vdd  pmos_rvt L=40n nfin=1    $ weak pull-up, under 1 uA once running
Nsn     kick   vlow   vss    vss  nmos_rvt L=40n nfin=8    $ trips near 0.3 V, below the 0.38 V of vlow
Nsr     kick   enb    vss    vss  nmos_rvt L=20n nfin=1    $ holds kick low while en is low
Nkick   vpc    kick   vbn    vss  nmos_rvt L=20n nfin=1    $ a few uA of start current is enough
Nkbp    kickb  kick   vdd    vdd  pmos_rvt L=20n nfin=1
Nkbn    kickb  kick   vss    vss  nmos_rvt L=20n nfin=1
Ncs3    vcore  kickb  vdd    vdd  pmos_lvt L=20n nfin=16   $ core from the supply while kick is high
Nkch    vlow   kickb  vdd    vdd  pmos_lvt L=20n nfin=4    $ charges vlow and Cflt while kick is high

* ---------------------------------------------------------------------------
* Buffer
* ---------------------------------------------------------------------------
* Non-inverting gain of 1 + Rtop/Rbot. The capacitors across the divider
* hold the same ratio, so its resistor noise is shunted at high frequency
* and the feedback factor stays flat.
*
* The dominant pole is the pass gate, with Cc to the supply rather than
* to vref. A supply step then moves the gate with the source, and only
* the pass device's drain conductance is left for the loop to correct.
* With the Miller capacitor to vref a 10 mV step moved vref by 3.9 mV
* 30 to 50 ns later. The pass device is wide enough to run in weak
* inversion, where its 70 mV of drop at ss keeps a gain near five.
* Rz puts a zero near the loop's crossover. Without it the loop rang
* for 20 ns after a supply step at tt, and the start rang for 50 ns.

Nta     at     vbn    vss    vss  nmos_rvt L=40n nfin=100  $ 50 uA tail, 25 times Nn1
Na1     ad     vfb    at     vss  nmos_lvt L=40n nfin=50   $ 0.5 uA a fin, lvt keeps the tail in saturation
Na2     vamp   vflt   at     vss  nmos_lvt L=40n nfin=50   $ matched to Na1
Nl1     ad     ad     vdd    vdd  pmos_lvt L=40n nfin=25   $ 1 uA a fin, about 1 mV of systematic offset at vref
Nl2     vamp   ad     vdd    vdd  pmos_lvt L=40n nfin=25   $ matched to Nl1
Cc      vamp   ncc    {2p*cap_spread}                      $ with the pass gate, the dominant pole
Rz      ncc    vdd    {1k*res_spread}                      $ zero near 80 MHz at tt

Npass   vref   vamp   vdd    vdd  pmos_lvt L=40n nfin=1024 $ 0.25 uA a fin with the DAC's 255 uA, weak inversion

Rtop    vref   vfb    {533k*res_spread}                    $ gain 1.533, vref mid-window at ss
Rbot    vfb    vss    {1000k*res_spread}
Ctop    vref   vfb    {5.63p*cap_spread}                   $ Rtop Ctop equals Rbot Cbot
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
Cwvbn     vbn    vss    {0.15f*cap_spread*wire_scale}
Cwvpc     vpc    vss    {0.15f*cap_spread*wire_scale}
Cwnsrc    nsrc   vss    {0.15f*cap_spread*wire_scale}
Cwvlow    vlow   vss    {0.15f*cap_spread*wire_scale}
Cwnd      nd     vss    {0.15f*cap_spread*wire_scale}
Cwvflt    vflt   vss    {0.15f*cap_spread*wire_scale}
Cwsup     sup    vss    {0.15f*cap_spread*wire_scale}
Cwkick    kick   vss    {0.15f*cap_spread*wire_scale}
Cwkickb   kickb  vss    {0.15f*cap_spread*wire_scale}
Cwncc     ncc    vss    {0.15f*cap_spread*wire_scale}
Cwvcore   vcore  vss    {0.15f*cap_spread*wire_scale}
Cwendb    endb   vss    {0.15f*cap_spread*wire_scale}
Cwendbb   endbb  vss    {0.15f*cap_spread*wire_scale}
Cwbstn    bstn   vss    {0.15f*cap_spread*wire_scale}
Cwbst     bst    vss    {0.15f*cap_spread*wire_scale}
Cwnbss    nbss   vss    {0.15f*cap_spread*wire_scale}
Cwat      at     vss    {0.15f*cap_spread*wire_scale}
Cwad      ad     vss    {0.15f*cap_spread*wire_scale}
Cwvamp    vamp   vss    {0.15f*cap_spread*wire_scale}
Cwvfb     vfb    vss    {0.15f*cap_spread*wire_scale}

.ends vref
