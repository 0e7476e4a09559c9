* ----------------------------------------------------------------------------
* dcoreg.sp           eight-phase ring DCO on a regulated supply node
* ----------------------------------------------------------------------------

.subckt dcoreg en band6 band5 band4 band3 band2 band1 band0 vring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* ----------------------------------------------------------------------------
* Enable and hold
* ----------------------------------------------------------------------------

* p0 and p4 are released together by two matched paths from en, each of
* three stages into 600 fins of cut and hold gates. The true path starts
* with an always-on pass gate where the complement path has an inverter,
* and their later stages are equal. If p4 were freed first, p3 could rise
* before p0 is free, and the twisted ring's latch state is a stable point.
* The last stages give edges near 20 ps. With edges near 6 ps from 64-fin
* stages, the band sweep at ff collapsed its 4 ps time step at the release.

* complement, releases p0
Nec1p   enc1   en     vdd    vdd  pmos_rvt L=20n nfin=4    $ PMOS a third wider in every stage, so rise and fall match, delay table, rvt L=20n
Nec1n   enc1   en     vss    vss  nmos_rvt L=20n nfin=3    $ fan-out of two, a light load on the kit buffer
Nec2p   enc2   enc1   vdd    vdd  pmos_rvt L=20n nfin=8    $ fan-out of four into the last stage, delay table, rvt L=20n
Nec2n   enc2   enc1   vss    vss  nmos_rvt L=20n nfin=6    $ as Nec2p
Nec3p   enb    enc2   vdd    vdd  pmos_rvt L=20n nfin=32   $ 600 fins of Ncut0 and Nhold0 at a fan-out near eleven, delay table, rvt L=20n
Nec3n   enb    enc2   vss    vss  nmos_rvt L=20n nfin=24   $ as Nec3p

* true, releases p4
Netgn   ent1   vdd    en     vss  nmos_rvt L=20n nfin=3    $ always on, three fins match its delay to Nec1p and Nec1n, delay table, rvt L=20n
Netgp   ent1   vss    en     vdd  pmos_rvt L=20n nfin=3    $ as Netgn, passes the high level
Net2p   ent2   ent1   vdd    vdd  pmos_rvt L=20n nfin=8    $ as Nec2p
Net2n   ent2   ent1   vss    vss  nmos_rvt L=20n nfin=6    $ as Nec2n
Net3p   ent    ent2   vdd    vdd  pmos_rvt L=20n nfin=32   $ as Nec3p, into the 600 fins of Ncut4 and Nhold4
Net3n   ent    ent2   vss    vss  nmos_rvt L=20n nfin=24   $ as Nec3n

* While disabled p0 is held low and p4 high, so every stage starts
* differential. The twisted ring of eight inverters also has a latch state,
* which must never be the starting point. The stages that drive p0 and p4
* lose the pull-up and pull-down the hold would fight. A fought hold leaves
* the ring creeping near its balanced point, which stalls the simulator.

* vring must be up while en is low. A starved ring cannot carry the held
* state round the loop, and its cross-coupled pairs then start from a
* balanced point that stalls the simulator.

* Nhold4 and the PMOS dummies sit on vring. From vdd, Nhold4 fought Nxp04
* and pushed 0.27 mA back into vring at ff while disabled, which the
* regulator's pass device cannot sink.
Ncut0   sp0    enb    vring  vdd  pmos_rvt L=20n nfin=576  $ in series with Nrp7, eight times its fins keep the p0 edge within 2 ps, gm/ID table, pmos_rvt L=20n
Ncut4   sn4    ent    vss    vss  nmos_rvt L=20n nfin=576  $ in series with Nrn3, eight times its fins keep the p4 edge within 2 ps, gm/ID table, nmos_rvt L=20n
Nhold0  p0     enb    vss    vss  nmos_rvt L=20n nfin=24   $ unopposed once Nrp7 is cut, gm/ID table, nmos_rvt L=20n
Nhold4  p4     ent    vring  vdd  pmos_rvt L=20n nfin=24   $ unopposed once Nrn3 is cut, gm/ID table, pmos_rvt L=20n

* hold dummies, equal drain load on every phase
Ndp0    p0     vdd    vring  vdd  pmos_rvt L=20n nfin=24   $ off, matches Nhold4
Ndn1    p1     vss    vss    vss  nmos_rvt L=20n nfin=24   $ off, matches Nhold0
Ndp1    p1     vdd    vring  vdd  pmos_rvt L=20n nfin=24
Ndn2    p2     vss    vss    vss  nmos_rvt L=20n nfin=24
Ndp2    p2     vdd    vring  vdd  pmos_rvt L=20n nfin=24
Ndn3    p3     vss    vss    vss  nmos_rvt L=20n nfin=24
Ndp3    p3     vdd    vring  vdd  pmos_rvt L=20n nfin=24
Ndn4    p4     vss    vss    vss  nmos_rvt L=20n nfin=24
Ndn5    p5     vss    vss    vss  nmos_rvt L=20n nfin=24
Ndp5    p5     vdd    vring  vdd  pmos_rvt L=20n nfin=24
Ndn6    p6     vss    vss    vss  nmos_rvt L=20n nfin=24
Ndp6    p6     vdd    vring  vdd  pmos_rvt L=20n nfin=24
Ndn7    p7     vss    vss    vss  nmos_rvt L=20n nfin=24
Ndp7    p7     vdd    vring  vdd  pmos_rvt L=20n nfin=24

* ----------------------------------------------------------------------------
* Ring, single-ended order p0 p5 p2 p7 p4 p1 p6 p3
* ----------------------------------------------------------------------------

* stage inverters
Nrp0    p5     p0     vring  vdd  pmos_rvt L=40n nfin=72   $ sized for phase noise, 1.26 mA at 4.0 GHz at tt, gm/ID table, pmos_rvt L=40n
Nrn0    p5     p0     vss    vss  nmos_rvt L=40n nfin=72   $ 40n for flicker noise, matched to the PMOS, gm/ID table, nmos_rvt L=40n
Nrp1    p2     p5     vring  vdd  pmos_rvt L=40n nfin=72
Nrn1    p2     p5     vss    vss  nmos_rvt L=40n nfin=72
Nrp2    p7     p2     vring  vdd  pmos_rvt L=40n nfin=72
Nrn2    p7     p2     vss    vss  nmos_rvt L=40n nfin=72
Nrp3    p4     p7     vring  vdd  pmos_rvt L=40n nfin=72
Nrn3    p4     p7     sn4    vss  nmos_rvt L=40n nfin=72
Nrp4    p1     p4     vring  vdd  pmos_rvt L=40n nfin=72
Nrn4    p1     p4     vss    vss  nmos_rvt L=40n nfin=72
Nrp5    p6     p1     vring  vdd  pmos_rvt L=40n nfin=72
Nrn5    p6     p1     vss    vss  nmos_rvt L=40n nfin=72
Nrp6    p3     p6     vring  vdd  pmos_rvt L=40n nfin=72
Nrn6    p3     p6     vss    vss  nmos_rvt L=40n nfin=72
Nrp7    p0     p3     sp0    vdd  pmos_rvt L=40n nfin=72
Nrn7    p0     p3     vss    vss  nmos_rvt L=40n nfin=72

* cross-coupled pairs
* Half the stage drive, so the stage inverters set the frequency and the
* latch state of the twisted ring is no DC solution.
Nxp51   p1     p5     vring  vdd  pmos_rvt L=40n nfin=36   $ half the stage drive, gm/ID table, pmos_rvt L=40n
Nxn51   p1     p5     vss    vss  nmos_rvt L=40n nfin=36
Nxp15   p5     p1     vring  vdd  pmos_rvt L=40n nfin=36
Nxn15   p5     p1     vss    vss  nmos_rvt L=40n nfin=36
Nxp26   p6     p2     vring  vdd  pmos_rvt L=40n nfin=36
Nxn26   p6     p2     vss    vss  nmos_rvt L=40n nfin=36
Nxp62   p2     p6     vring  vdd  pmos_rvt L=40n nfin=36
Nxn62   p2     p6     vss    vss  nmos_rvt L=40n nfin=36
Nxp73   p3     p7     vring  vdd  pmos_rvt L=40n nfin=36
Nxn73   p3     p7     vss    vss  nmos_rvt L=40n nfin=36
Nxp37   p7     p3     vring  vdd  pmos_rvt L=40n nfin=36
Nxn37   p7     p3     vss    vss  nmos_rvt L=40n nfin=36
Nxp40   p0     p4     vring  vdd  pmos_rvt L=40n nfin=36
Nxn40   p0     p4     vss    vss  nmos_rvt L=40n nfin=36
Nxp04   p4     p0     vring  vdd  pmos_rvt L=40n nfin=36
Nxn04   p4     p0     vss    vss  nmos_rvt L=40n nfin=36

* fixed load
Cf0     p0     vss    {9f*cap_spread}                      $ sets the top band, 4.84 GHz at ss with vring at 0.600 V
Cf1     p1     vss    {9f*cap_spread}
Cf2     p2     vss    {9f*cap_spread}
Cf3     p3     vss    {9f*cap_spread}
Cf4     p4     vss    {9f*cap_spread}
Cf5     p5     vss    {9f*cap_spread}
Cf6     p6     vss    {9f*cap_spread}
Cf7     p7     vss    {9f*cap_spread}

* ----------------------------------------------------------------------------
* Band bank, binary, a capacitor is in while its bit is low
* ----------------------------------------------------------------------------

* The switch is an NMOS to vss on the bottom plate, driven by the inverted
* bit, so the top plate stays on the phase node and frequency rises with the
* band code.

* An off switch leaves the bottom plate's 0.15 fF wire load in series, which
* takes about 0.15 fF off every bit. Each capacitor is therefore its binary
* share plus 0.15 fF, so the switched capacitance doubles per bit.

* bit inverters
Nbp0    bb0    band0  vdd    vdd  pmos_rvt L=20n nfin=1    $ about one fin per 64 switch fins, delay table, rvt L=20n
Nbn0    bb0    band0  vss    vss  nmos_rvt L=20n nfin=1
Nbp1    bb1    band1  vdd    vdd  pmos_rvt L=20n nfin=1
Nbn1    bb1    band1  vss    vss  nmos_rvt L=20n nfin=1
Nbp2    bb2    band2  vdd    vdd  pmos_rvt L=20n nfin=1
Nbn2    bb2    band2  vss    vss  nmos_rvt L=20n nfin=1
Nbp3    bb3    band3  vdd    vdd  pmos_rvt L=20n nfin=2
Nbn3    bb3    band3  vss    vss  nmos_rvt L=20n nfin=2
Nbp4    bb4    band4  vdd    vdd  pmos_rvt L=20n nfin=4
Nbn4    bb4    band4  vss    vss  nmos_rvt L=20n nfin=4
Nbp5    bb5    band5  vdd    vdd  pmos_rvt L=20n nfin=7
Nbn5    bb5    band5  vss    vss  nmos_rvt L=20n nfin=7
Nbp6    bb6    band6  vdd    vdd  pmos_rvt L=20n nfin=15
Nbn6    bb6    band6  vss    vss  nmos_rvt L=20n nfin=15

* p0
Cb00    p0     xb00   {1.45f*cap_spread}                   $ unit, sets the top band step
Nsb00   xb00   bb0    vss    vss  nmos_rvt L=20n nfin=2    $ 1.4 fins a fF keeps the switch RC short, gm/ID table, nmos_rvt L=20n
Cb01    p0     xb01   {2.75f*cap_spread}                   $ binary share plus 0.15 fF
Nsb01   xb01   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb02    p0     xb02   {5.35f*cap_spread}
Nsb02   xb02   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb03    p0     xb03   {10.6f*cap_spread}
Nsb03   xb03   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb04    p0     xb04   {20.9f*cap_spread}
Nsb04   xb04   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb05    p0     xb05   {41.8f*cap_spread}
Nsb05   xb05   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb06    p0     xb06   {83.4f*cap_spread}
Nsb06   xb06   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p1
Cb10    p1     xb10   {1.45f*cap_spread}
Nsb10   xb10   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb11    p1     xb11   {2.75f*cap_spread}
Nsb11   xb11   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb12    p1     xb12   {5.35f*cap_spread}
Nsb12   xb12   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb13    p1     xb13   {10.6f*cap_spread}
Nsb13   xb13   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb14    p1     xb14   {20.9f*cap_spread}
Nsb14   xb14   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb15    p1     xb15   {41.8f*cap_spread}
Nsb15   xb15   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb16    p1     xb16   {83.4f*cap_spread}
Nsb16   xb16   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p2
Cb20    p2     xb20   {1.45f*cap_spread}
Nsb20   xb20   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb21    p2     xb21   {2.75f*cap_spread}
Nsb21   xb21   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb22    p2     xb22   {5.35f*cap_spread}
Nsb22   xb22   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb23    p2     xb23   {10.6f*cap_spread}
Nsb23   xb23   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb24    p2     xb24   {20.9f*cap_spread}
Nsb24   xb24   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb25    p2     xb25   {41.8f*cap_spread}
Nsb25   xb25   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb26    p2     xb26   {83.4f*cap_spread}
Nsb26   xb26   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p3
Cb30    p3     xb30   {1.45f*cap_spread}
Nsb30   xb30   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb31    p3     xb31   {2.75f*cap_spread}
Nsb31   xb31   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb32    p3     xb32   {5.35f*cap_spread}
Nsb32   xb32   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb33    p3     xb33   {10.6f*cap_spread}
Nsb33   xb33   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb34    p3     xb34   {20.9f*cap_spread}
Nsb34   xb34   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb35    p3     xb35   {41.8f*cap_spread}
Nsb35   xb35   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb36    p3     xb36   {83.4f*cap_spread}
Nsb36   xb36   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p4
Cb40    p4     xb40   {1.45f*cap_spread}
Nsb40   xb40   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb41    p4     xb41   {2.75f*cap_spread}
Nsb41   xb41   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb42    p4     xb42   {5.35f*cap_spread}
Nsb42   xb42   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb43    p4     xb43   {10.6f*cap_spread}
Nsb43   xb43   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb44    p4     xb44   {20.9f*cap_spread}
Nsb44   xb44   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb45    p4     xb45   {41.8f*cap_spread}
Nsb45   xb45   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb46    p4     xb46   {83.4f*cap_spread}
Nsb46   xb46   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p5
Cb50    p5     xb50   {1.45f*cap_spread}
Nsb50   xb50   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb51    p5     xb51   {2.75f*cap_spread}
Nsb51   xb51   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb52    p5     xb52   {5.35f*cap_spread}
Nsb52   xb52   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb53    p5     xb53   {10.6f*cap_spread}
Nsb53   xb53   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb54    p5     xb54   {20.9f*cap_spread}
Nsb54   xb54   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb55    p5     xb55   {41.8f*cap_spread}
Nsb55   xb55   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb56    p5     xb56   {83.4f*cap_spread}
Nsb56   xb56   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p6
Cb60    p6     xb60   {1.45f*cap_spread}
Nsb60   xb60   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb61    p6     xb61   {2.75f*cap_spread}
Nsb61   xb61   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb62    p6     xb62   {5.35f*cap_spread}
Nsb62   xb62   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb63    p6     xb63   {10.6f*cap_spread}
Nsb63   xb63   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb64    p6     xb64   {20.9f*cap_spread}
Nsb64   xb64   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb65    p6     xb65   {41.8f*cap_spread}
Nsb65   xb65   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb66    p6     xb66   {83.4f*cap_spread}
Nsb66   xb66   bb6    vss    vss  nmos_rvt L=20n nfin=117

* p7
Cb70    p7     xb70   {1.45f*cap_spread}
Nsb70   xb70   bb0    vss    vss  nmos_rvt L=20n nfin=2
Cb71    p7     xb71   {2.75f*cap_spread}
Nsb71   xb71   bb1    vss    vss  nmos_rvt L=20n nfin=4
Cb72    p7     xb72   {5.35f*cap_spread}
Nsb72   xb72   bb2    vss    vss  nmos_rvt L=20n nfin=7
Cb73    p7     xb73   {10.6f*cap_spread}
Nsb73   xb73   bb3    vss    vss  nmos_rvt L=20n nfin=15
Cb74    p7     xb74   {20.9f*cap_spread}
Nsb74   xb74   bb4    vss    vss  nmos_rvt L=20n nfin=29
Cb75    p7     xb75   {41.8f*cap_spread}
Nsb75   xb75   bb5    vss    vss  nmos_rvt L=20n nfin=59
Cb76    p7     xb76   {83.4f*cap_spread}
Nsb76   xb76   bb6    vss    vss  nmos_rvt L=20n nfin=117

* ----------------------------------------------------------------------------
* Local wire loads
* ----------------------------------------------------------------------------

Cwbb0     bb0    vss    {0.15f*cap_spread*wire_scale}
Cwbb1     bb1    vss    {0.15f*cap_spread*wire_scale}
Cwbb2     bb2    vss    {0.15f*cap_spread*wire_scale}
Cwbb3     bb3    vss    {0.15f*cap_spread*wire_scale}
Cwbb4     bb4    vss    {0.15f*cap_spread*wire_scale}
Cwbb5     bb5    vss    {0.15f*cap_spread*wire_scale}
Cwbb6     bb6    vss    {0.15f*cap_spread*wire_scale}
Cwenb     enb    vss    {0.15f*cap_spread*wire_scale}
Cwenc1    enc1   vss    {0.15f*cap_spread*wire_scale}
Cwenc2    enc2   vss    {0.15f*cap_spread*wire_scale}
Cwent     ent    vss    {0.15f*cap_spread*wire_scale}
Cwent1    ent1   vss    {0.15f*cap_spread*wire_scale}
Cwent2    ent2   vss    {0.15f*cap_spread*wire_scale}
Cwvring   vring  vss    {0.15f*cap_spread*wire_scale}
Cwsp0     sp0    vss    {0.15f*cap_spread*wire_scale}
Cwsn4     sn4    vss    {0.15f*cap_spread*wire_scale}
Cwxb00    xb00   vss    {0.15f*cap_spread*wire_scale}
Cwxb01    xb01   vss    {0.15f*cap_spread*wire_scale}
Cwxb02    xb02   vss    {0.15f*cap_spread*wire_scale}
Cwxb03    xb03   vss    {0.15f*cap_spread*wire_scale}
Cwxb04    xb04   vss    {0.15f*cap_spread*wire_scale}
Cwxb05    xb05   vss    {0.15f*cap_spread*wire_scale}
Cwxb06    xb06   vss    {0.15f*cap_spread*wire_scale}
Cwxb10    xb10   vss    {0.15f*cap_spread*wire_scale}
Cwxb11    xb11   vss    {0.15f*cap_spread*wire_scale}
Cwxb12    xb12   vss    {0.15f*cap_spread*wire_scale}
Cwxb13    xb13   vss    {0.15f*cap_spread*wire_scale}
Cwxb14    xb14   vss    {0.15f*cap_spread*wire_scale}
Cwxb15    xb15   vss    {0.15f*cap_spread*wire_scale}
Cwxb16    xb16   vss    {0.15f*cap_spread*wire_scale}
Cwxb20    xb20   vss    {0.15f*cap_spread*wire_scale}
Cwxb21    xb21   vss    {0.15f*cap_spread*wire_scale}
Cwxb22    xb22   vss    {0.15f*cap_spread*wire_scale}
Cwxb23    xb23   vss    {0.15f*cap_spread*wire_scale}
Cwxb24    xb24   vss    {0.15f*cap_spread*wire_scale}
Cwxb25    xb25   vss    {0.15f*cap_spread*wire_scale}
Cwxb26    xb26   vss    {0.15f*cap_spread*wire_scale}
Cwxb30    xb30   vss    {0.15f*cap_spread*wire_scale}
Cwxb31    xb31   vss    {0.15f*cap_spread*wire_scale}
Cwxb32    xb32   vss    {0.15f*cap_spread*wire_scale}
Cwxb33    xb33   vss    {0.15f*cap_spread*wire_scale}
Cwxb34    xb34   vss    {0.15f*cap_spread*wire_scale}
Cwxb35    xb35   vss    {0.15f*cap_spread*wire_scale}
Cwxb36    xb36   vss    {0.15f*cap_spread*wire_scale}
Cwxb40    xb40   vss    {0.15f*cap_spread*wire_scale}
Cwxb41    xb41   vss    {0.15f*cap_spread*wire_scale}
Cwxb42    xb42   vss    {0.15f*cap_spread*wire_scale}
Cwxb43    xb43   vss    {0.15f*cap_spread*wire_scale}
Cwxb44    xb44   vss    {0.15f*cap_spread*wire_scale}
Cwxb45    xb45   vss    {0.15f*cap_spread*wire_scale}
Cwxb46    xb46   vss    {0.15f*cap_spread*wire_scale}
Cwxb50    xb50   vss    {0.15f*cap_spread*wire_scale}
Cwxb51    xb51   vss    {0.15f*cap_spread*wire_scale}
Cwxb52    xb52   vss    {0.15f*cap_spread*wire_scale}
Cwxb53    xb53   vss    {0.15f*cap_spread*wire_scale}
Cwxb54    xb54   vss    {0.15f*cap_spread*wire_scale}
Cwxb55    xb55   vss    {0.15f*cap_spread*wire_scale}
Cwxb56    xb56   vss    {0.15f*cap_spread*wire_scale}
Cwxb60    xb60   vss    {0.15f*cap_spread*wire_scale}
Cwxb61    xb61   vss    {0.15f*cap_spread*wire_scale}
Cwxb62    xb62   vss    {0.15f*cap_spread*wire_scale}
Cwxb63    xb63   vss    {0.15f*cap_spread*wire_scale}
Cwxb64    xb64   vss    {0.15f*cap_spread*wire_scale}
Cwxb65    xb65   vss    {0.15f*cap_spread*wire_scale}
Cwxb66    xb66   vss    {0.15f*cap_spread*wire_scale}
Cwxb70    xb70   vss    {0.15f*cap_spread*wire_scale}
Cwxb71    xb71   vss    {0.15f*cap_spread*wire_scale}
Cwxb72    xb72   vss    {0.15f*cap_spread*wire_scale}
Cwxb73    xb73   vss    {0.15f*cap_spread*wire_scale}
Cwxb74    xb74   vss    {0.15f*cap_spread*wire_scale}
Cwxb75    xb75   vss    {0.15f*cap_spread*wire_scale}
Cwxb76    xb76   vss    {0.15f*cap_spread*wire_scale}

.ends dcoreg
