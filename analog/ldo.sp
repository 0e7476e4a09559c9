* ---------------------------------------------------------------------------
* ldo.sp                ring supply regulator with the fine-code DAC
* ---------------------------------------------------------------------------

.subckt ldo en fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vref vbp vring vdd vss

* ---------------------------------------------------------------------------
* Enable and start
* ---------------------------------------------------------------------------
* The tail and DAC biases pass 1 us filters against the bias line's noise.
* For about 90 ns after en rises their resistors are shorted, so both are
* charged long before the ring is enabled 128 ns later.

Nenp    enb    en     vdd    vdd  pmos_rvt L=20n nfin=1    $ two gate loads, delay table, rvt L=20n
Nenn    enb    en     vss    vss  nmos_rvt L=20n nfin=1
Rdl     en     endl   {450k*res_spread}                    $ with Cdl about 90 ns, 130 ns at ss, where nbd settles near 80 ns
Cdl     endl   vss    {200f*cap_spread}
Ndlp    endlb  endl   vdd    vdd  pmos_rvt L=20n nfin=1    $ slow input edge, smallest device
Ndln    endlb  endl   vss    vss  nmos_rvt L=20n nfin=1
Npr1    pren   en     vdd    vdd  pmos_rvt L=20n nfin=1    $ pren low while en is high and endl still low
Npr2    pren   endlb  vdd    vdd  pmos_rvt L=20n nfin=1
Npr3    pren   en     nprs   vss  nmos_rvt L=20n nfin=2
Npr4    nprs   endlb  vss    vss  nmos_rvt L=20n nfin=2
Nprp    pre    pren   vdd    vdd  pmos_rvt L=20n nfin=2    $ true phase for the NMOS side of the shorting gates
Nprn    pre    pren   vss    vss  nmos_rvt L=20n nfin=2

* ---------------------------------------------------------------------------
* Tail bias
* ---------------------------------------------------------------------------

Nbp     nbd    vbp    vdd    vdd  pmos_rvt L=40n nfin=24   $ 24 uA from the 1 uA a fin bias line
Nbd     nbd    nbd    vss    vss  nmos_rvt L=40n nfin=4    $ tail reference, 6 uA a fin
Rtf     nbd    ntg    {2000k*res_spread}                   $ bias line noise was 8 nV/rtHz at vring unfiltered
Ctf     ntg    vss    {1.5p*cap_spread}                    $ filter resistor noise falls as 1/(C sqrt(R)) above the corner
Nshp    ntg    pren   nbd    vdd  pmos_lvt L=20n nfin=8    $ shorts Rtf at the start, both types since nbd sits mid-supply, lvt so the short still conducts at ss and -40 C
Nshn    ntg    pre    nbd    vss  nmos_lvt L=20n nfin=8
Noff    ntg    enb    vss    vss  nmos_rvt L=20n nfin=1    $ tail off while disabled

* ---------------------------------------------------------------------------
* Error amplifier
* ---------------------------------------------------------------------------
* The ring node drives the diode side, so a rising vring lifts the pass gate.

Nta     at     ntg    vss    vss  nmos_rvt L=40n nfin=100  $ 600 uA tail, set by the input noise
Na1     ad     vring  at     vss  nmos_lvt L=40n nfin=100  $ 3 uA a fin, lvt keeps the tail in saturation at 0.6 V input
Na2     vamp   vset   at     vss  nmos_lvt L=40n nfin=100  $ matched to Na1
Nl1     ad     ad     vdd    vdd  pmos_lvt L=40n nfin=300  $ 1 uA a fin as in the pass device, so the balanced output sits at its gate voltage
Nl2     vamp   ad     vdd    vdd  pmos_lvt L=40n nfin=300  $ matched to Nl1
Cc      vamp   vring  {700f*cap_spread}                    $ Miller pole splitting, 320 MHz closed loop at the top band at ss
Npo     vamp   en     vdd    vdd  pmos_rvt L=20n nfin=4    $ pass off while disabled, nothing but leakage

* ---------------------------------------------------------------------------
* Pass device and output
* ---------------------------------------------------------------------------
* With the ring held the floor is the only load. At 36 uA the pass
* device's pole fell below the crossover and the node oscillated by
* 100 to 250 mV at tt and ff, and 216 uA left 37 degrees at ff.

Npass   vring  vamp   vdd    vdd  pmos_lvt L=20n nfin=1536 $ about 1 uA a fin at the top band at ss, 250 mV of gate drive left at 0.655 V
Nbl     vring  ntg    vss    vss  nmos_rvt L=40n nfin=48   $ 288 uA floor, the pass device's whole load while the ring is held
Cout    vring  vss    {200f*cap_spread}                    $ ring current at eight times its frequency

* ---------------------------------------------------------------------------
* Fine DAC
* ---------------------------------------------------------------------------
* The sinks pull the complement of the code off vref through Rset, so code
* 255 sets vring to vref and code 0 about 27 mV lower. A sink that is off
* the set node draws from vref itself, so the reference buffer carries the
* whole DAC current at every code and a code step is no load step on it. A unit is the bias
* line's PTAT current times Rset over the bias resistor, so the step in mV
* follows a resistor ratio.

Rset    vref   vset   {105*res_spread}                     $ 1 uA a code gives 0.105 mV, aimed at the header ring's fine range near 10 %, since a coarser code widens the bandwidth over the sub-code offset; 13.5 and 12.8 % at the 4.0 GHz code at tt and ss (54f4c91)
Cset    vset   vss    {20f*cap_spread}                     $ sinks' switching charge, pole near 50 GHz

Ndp     ndacd  vbp    vdd    vdd  pmos_rvt L=40n nfin=24   $ 24 uA, so Cdf charges within the start pulse
Ndd     ndacd  ndacd  vss    vss  nmos_rvt L=40n nfin=168  $ 168 fins at 24 uA, so a 7-fin sink unit is 1 uA
Rdf     ndacd  ndac   {2000k*res_spread}                   $ as the tail filter
Cdf     ndac   vss    {1.5p*cap_spread}
Ndshp   ndac   pren   ndacd  vdd  pmos_lvt L=20n nfin=8    $ as Nshp
Ndshn   ndac   pre    ndacd  vss  nmos_lvt L=20n nfin=8
Ndoff   ndac   enb    vss    vss  nmos_rvt L=20n nfin=1

Nfp0    fc0    fine0  vdd    vdd  pmos_rvt L=20n nfin=1    $ complement of each bit, delay table, rvt L=20n
Nfn0    fc0    fine0  vss    vss  nmos_rvt L=20n nfin=1
Nfp1    fc1    fine1  vdd    vdd  pmos_rvt L=20n nfin=1
Nfn1    fc1    fine1  vss    vss  nmos_rvt L=20n nfin=1
Nfp2    fc2    fine2  vdd    vdd  pmos_rvt L=20n nfin=1
Nfn2    fc2    fine2  vss    vss  nmos_rvt L=20n nfin=1
Nfp3    fc3    fine3  vdd    vdd  pmos_rvt L=20n nfin=1
Nfn3    fc3    fine3  vss    vss  nmos_rvt L=20n nfin=1
Nfp4    fc4    fine4  vdd    vdd  pmos_rvt L=20n nfin=1
Nfn4    fc4    fine4  vss    vss  nmos_rvt L=20n nfin=1
Nfp5    fc5    fine5  vdd    vdd  pmos_rvt L=20n nfin=2
Nfn5    fc5    fine5  vss    vss  nmos_rvt L=20n nfin=2
Nfp6    fc6    fine6  vdd    vdd  pmos_rvt L=20n nfin=3
Nfn6    fc6    fine6  vss    vss  nmos_rvt L=20n nfin=3
Nfp7    fc7    fine7  vdd    vdd  pmos_rvt L=20n nfin=6
Nfn7    fc7    fine7  vss    vss  nmos_rvt L=20n nfin=6

Nsw0    vset   fc0    ds0    vss  nmos_rvt L=20n nfin=1    $ switch in series with each sink, 1 fin per 8 sink fins
Nsv0    vref   fine0  ds0    vss  nmos_rvt L=20n nfin=1    $ steers the sink onto vref while its bit is set
Nsk0    ds0    ndac   vss    vss  nmos_rvt L=40n nfin=7    $ binary, 7 fins a unit
Nsw1    vset   fc1    ds1    vss  nmos_rvt L=20n nfin=2
Nsv1    vref   fine1  ds1    vss  nmos_rvt L=20n nfin=2
Nsk1    ds1    ndac   vss    vss  nmos_rvt L=40n nfin=14
Nsw2    vset   fc2    ds2    vss  nmos_rvt L=20n nfin=4
Nsv2    vref   fine2  ds2    vss  nmos_rvt L=20n nfin=4
Nsk2    ds2    ndac   vss    vss  nmos_rvt L=40n nfin=28
Nsw3    vset   fc3    ds3    vss  nmos_rvt L=20n nfin=7
Nsv3    vref   fine3  ds3    vss  nmos_rvt L=20n nfin=7
Nsk3    ds3    ndac   vss    vss  nmos_rvt L=40n nfin=56
Nsw4    vset   fc4    ds4    vss  nmos_rvt L=20n nfin=14
Nsv4    vref   fine4  ds4    vss  nmos_rvt L=20n nfin=14
Nsk4    ds4    ndac   vss    vss  nmos_rvt L=40n nfin=112
Nsw5    vset   fc5    ds5    vss  nmos_rvt L=20n nfin=28
Nsv5    vref   fine5  ds5    vss  nmos_rvt L=20n nfin=28
Nsk5    ds5    ndac   vss    vss  nmos_rvt L=40n nfin=224
Nsw6    vset   fc6    ds6    vss  nmos_rvt L=20n nfin=56
Nsv6    vref   fine6  ds6    vss  nmos_rvt L=20n nfin=56
Nsk6    ds6    ndac   vss    vss  nmos_rvt L=40n nfin=448
Nsw7    vset   fc7    ds7    vss  nmos_rvt L=20n nfin=112
Nsv7    vref   fine7  ds7    vss  nmos_rvt L=20n nfin=112
Nsk7    ds7    ndac   vss    vss  nmos_rvt L=40n nfin=896

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------

Cwenb     enb    vss    {0.15f*cap_spread*wire_scale}
Cwntg     ntg    vss    {0.15f*cap_spread*wire_scale}
Cwnbd     nbd    vss    {0.15f*cap_spread*wire_scale}
Cwendl    endl   vss    {0.15f*cap_spread*wire_scale}
Cwendlb   endlb  vss    {0.15f*cap_spread*wire_scale}
Cwpren    pren   vss    {0.15f*cap_spread*wire_scale}
Cwpre     pre    vss    {0.15f*cap_spread*wire_scale}
Cwnprs    nprs   vss    {0.15f*cap_spread*wire_scale}
Cwndacd   ndacd  vss    {0.15f*cap_spread*wire_scale}
Cwat      at     vss    {0.15f*cap_spread*wire_scale}
Cwad      ad     vss    {0.15f*cap_spread*wire_scale}
Cwvamp    vamp   vss    {0.15f*cap_spread*wire_scale}
Cwvset    vset   vss    {0.15f*cap_spread*wire_scale}
Cwndac    ndac   vss    {0.15f*cap_spread*wire_scale}
Cwfc0     fc0    vss    {0.15f*cap_spread*wire_scale}
Cwfc1     fc1    vss    {0.15f*cap_spread*wire_scale}
Cwfc2     fc2    vss    {0.15f*cap_spread*wire_scale}
Cwfc3     fc3    vss    {0.15f*cap_spread*wire_scale}
Cwfc4     fc4    vss    {0.15f*cap_spread*wire_scale}
Cwfc5     fc5    vss    {0.15f*cap_spread*wire_scale}
Cwfc6     fc6    vss    {0.15f*cap_spread*wire_scale}
Cwfc7     fc7    vss    {0.15f*cap_spread*wire_scale}
Cwds0     ds0    vss    {0.15f*cap_spread*wire_scale}
Cwds1     ds1    vss    {0.15f*cap_spread*wire_scale}
Cwds2     ds2    vss    {0.15f*cap_spread*wire_scale}
Cwds3     ds3    vss    {0.15f*cap_spread*wire_scale}
Cwds4     ds4    vss    {0.15f*cap_spread*wire_scale}
Cwds5     ds5    vss    {0.15f*cap_spread*wire_scale}
Cwds6     ds6    vss    {0.15f*cap_spread*wire_scale}
Cwds7     ds7    vss    {0.15f*cap_spread*wire_scale}

.ends ldo
