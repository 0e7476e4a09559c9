Ikadro inverter delay and ring sweep
*-------------------------------------------------------------------------------
* delay.sp
* Inverter FO4, fixed-load and ring oscillator timing
*-------------------------------------------------------------------------------

* make_tables.py writes one copy of this deck for each flavour and length, with
* FLAVOUR and LENGTH replaced, and corner.inc beside it in the build folder.
.include corner.inc

* The supply is copied into a vector because .control cannot read a .param.
.csparam supply={vdd}

*-------------------------------------------------------------------------------
* Cells
*-------------------------------------------------------------------------------
.subckt inv in out vdd vss nf=1
Nn  out  in  vss  vss  nmos_FLAVOUR  L=LENGTH  nfin={nf}
Np  out  in  vdd  vdd  pmos_FLAVOUR  L=LENGTH  nfin={nf}
.ends inv

* FO4 bench
* The inverter under test has its own supply pin, so its energy is measured
* apart from the shaping stage and the loads.
.subckt fanout in mid out supply vdd vss nf=1
Xdrive  in   mid  vdd     vss  inv  nf={nf}
Xside1  mid  s1   vdd     vss  inv  nf={nf}
Xside2  mid  s2   vdd     vss  inv  nf={nf}
Xside3  mid  s3   vdd     vss  inv  nf={nf}
Xdut    mid  out  supply  vss  inv  nf={nf}
Xload1  out  l1   vdd     vss  inv  nf={nf}
Xload2  out  l2   vdd     vss  inv  nf={nf}
Xload3  out  l3   vdd     vss  inv  nf={nf}
Xload4  out  l4   vdd     vss  inv  nf={nf}
.ends fanout

* Fixed-load bench
.subckt fixedload in mid out supply vdd vss nf=1
Xdrive  in   mid  vdd     vss  inv  nf={nf}
Xside1  mid  s1   vdd     vss  inv  nf={nf}
Xside2  mid  s2   vdd     vss  inv  nf={nf}
Xside3  mid  s3   vdd     vss  inv  nf={nf}
Xdut    mid  out  supply  vss  inv  nf={nf}
Cload   out  vss  {1f*cap_spread}
.ends fixedload

*-------------------------------------------------------------------------------
* Stimulus and supplies
*-------------------------------------------------------------------------------
Vdd  vdd  0  {vdd}
Vin  in   0  pulse(0 {vdd} 50p 20p 20p 130p 300p)

Vsfo4_1   sfo4_1   0  {vdd}
Vsfo4_2   sfo4_2   0  {vdd}
Vsfo4_4   sfo4_4   0  {vdd}
Vsload_1  sload_1  0  {vdd}
Vsload_2  sload_2  0  {vdd}
Vsload_4  sload_4  0  {vdd}

*-------------------------------------------------------------------------------
* Delay benches
*-------------------------------------------------------------------------------
Xfo4_1   in  mfo4_1   ofo4_1   sfo4_1   vdd  0  fanout     nf=1
Xfo4_2   in  mfo4_2   ofo4_2   sfo4_2   vdd  0  fanout     nf=2
Xfo4_4   in  mfo4_4   ofo4_4   sfo4_4   vdd  0  fanout     nf=4
Xload_1  in  mload_1  oload_1  sload_1  vdd  0  fixedload  nf=1
Xload_2  in  mload_2  oload_2  sload_2  vdd  0  fixedload  nf=2
Xload_4  in  mload_4  oload_4  sload_4  vdd  0  fixedload  nf=4

*-------------------------------------------------------------------------------
* Five-stage rings
*-------------------------------------------------------------------------------
Xring1_1  ring1_5  ring1_1  vdd  0  inv  nf=1
Xring1_2  ring1_1  ring1_2  vdd  0  inv  nf=1
Xring1_3  ring1_2  ring1_3  vdd  0  inv  nf=1
Xring1_4  ring1_3  ring1_4  vdd  0  inv  nf=1
Xring1_5  ring1_4  ring1_5  vdd  0  inv  nf=1

Xring2_1  ring2_5  ring2_1  vdd  0  inv  nf=2
Xring2_2  ring2_1  ring2_2  vdd  0  inv  nf=2
Xring2_3  ring2_2  ring2_3  vdd  0  inv  nf=2
Xring2_4  ring2_3  ring2_4  vdd  0  inv  nf=2
Xring2_5  ring2_4  ring2_5  vdd  0  inv  nf=2

* Rings start from one forced node, since the operating point of a bare odd
* ring is its metastable midpoint.
.ic v(ring1_1)=0 v(ring2_1)=0

*-------------------------------------------------------------------------------
* Run and measurements
*-------------------------------------------------------------------------------
.control
set num_threads=1

* Thresholds at 10, 50 and 90 % of the corner's supply
let level = supply * 0.1
set low = "$&level"
let level = supply * 0.5
set mid = "$&level"
let level = supply * 0.9
set high = "$&level"

tran 0.1p 800p 0 1p

* Only the second input cycle is measured, so that every bench starts from a
* settled edge.
foreach bench fo4_1 fo4_2 fo4_4 load_1 load_2 load_4
  meas tran tplh_$bench trig v(m$bench) val=$mid fall=2 targ v(o$bench) val=$mid rise=2
  meas tran tphl_$bench trig v(m$bench) val=$mid rise=2 targ v(o$bench) val=$mid fall=2
  meas tran rise_$bench trig v(o$bench) val=$low rise=2 targ v(o$bench) val=$high rise=2
  meas tran fall_$bench trig v(o$bench) val=$high fall=2 targ v(o$bench) val=$low fall=2
  meas tran charge_$bench integ i(vs$bench) from=350p to=650p
end

* Four periods after the start-up edges have died out
foreach node ring1_1 ring2_1
  meas tran start_$node when v($node)=$mid rise=3
  meas tran stop_$node when v($node)=$mid rise=7
end

echo run complete
.endc

.end
