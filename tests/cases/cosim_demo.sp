Ikadro logic in d_cosim, phase loop from a preset

* ---------------------------------------------------------------------------
* cosim_demo.sp          Phase loop of the Verilated logic in ngspice
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Reference clock, 250 MHz
* ---------------------------------------------------------------------------

Vref   ref_a 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
Aref   [ref_a] [clk] ref_bridge
.model ref_bridge adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* ---------------------------------------------------------------------------
* Register writes and static samples
* ---------------------------------------------------------------------------
* The sampler word 0111_1000 is bin 6, two bins past target 4, so the error
* is +5 half-steps and the fine code must fall. File paths are relative to
* the repository root, where make runs the deck.

Abus   [rst en we a3 a2 a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+      bus_source
.model bus_source d_source input_file="tests/cases/cosim_demo.vec"

Ahigh  one  high
Alow   zero low
.model high d_pullup
.model low  d_pulldown

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* The first node of each list is the most significant bit. The output delay
* is set because d_cosim defaults to 1 ns, a quarter of a reference cycle.

Alogic [clk rst en we a3 a2 a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0
+       zero one one one one zero zero zero
+       zero one zero one zero one
+       zero]
+      [b6 b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0
+       bias_en rx_en dco_en cnt_en out_en e3 e2 e1 e0 n2 n1 n0 run]
+      ikadro
.model ikadro d_cosim simulation="build/cosim/ikadro_cosim.so" delay=10p

* ---------------------------------------------------------------------------
* Codes back to voltages
* ---------------------------------------------------------------------------

Acode  [f7 f6 f5 f4 f3 f2 f1 f0 b6 b5 b4 b3 b2 b1 b0 e3 e2 e1 e0 run]
+      [vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0 vb6 vb5 vb4 vb3 vb2 vb1 vb0 ve3 ve2 ve1 ve0 vrun]
+      code_bridge
.model code_bridge dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 5p 1u 0 5p

* decoded codes
let fine_code = 128*(v(vf7) gt 0.35) + 64*(v(vf6) gt 0.35) + 32*(v(vf5) gt 0.35)
+             + 16*(v(vf4) gt 0.35) + 8*(v(vf3) gt 0.35) + 4*(v(vf2) gt 0.35)
+             + 2*(v(vf1) gt 0.35) + (v(vf0) gt 0.35)
let band_code = 64*(v(vb6) gt 0.35) + 32*(v(vb5) gt 0.35) + 16*(v(vb4) gt 0.35) + 8*(v(vb3) gt 0.35)
+             + 4*(v(vb2) gt 0.35) + 2*(v(vb1) gt 0.35) + (v(vb0) gt 0.35)
let err_code  = -8*(v(ve3) gt 0.35) + 4*(v(ve2) gt 0.35) + 2*(v(ve1) gt 0.35)
+             + (v(ve0) gt 0.35)

* codes at chosen times
meas tran fine_preset find fine_code at=30n
meas tran fine_loaded find fine_code at=36n
meas tran fine        find fine_code at=100n
meas tran fine_end    find fine_code at=1u
meas tran band        find band_code at=100n
meas tran err         find err_code  at=100n
meas tran run_flag    find v(vrun)   at=100n

* The expected codes follow from the preset of 150.25: 16 steps of -5/16 in
* the integrator and -10 in the proportional path by 100 ns, 241 steps by
* 1 us. The measured codes carry interpolation residue, so they are compared
* within half a code. A failed measurement leaves ok at zero.
let ok = 0
let ok = (abs(fine_preset - 150) lt 0.5) & (abs(fine_loaded - 150) lt 0.5)
+      & (abs(fine - 135) lt 0.5) & (abs(fine_end - 65) lt 0.5)
+      & (abs(band - 21) lt 0.5) & (abs(err - 5) lt 0.5) & (run_flag gt 0.35)
echo "fine_preset = $&fine_preset"
echo "fine_loaded = $&fine_loaded"
echo "fine = $&fine"
echo "fine_end = $&fine_end"
echo "band = $&band"
echo "err = $&err"
rusage time
if ok
  echo "cosim_demo = pass"
else
  echo "cosim_demo = fail"
  quit 1
end
quit 0
.endc

.end
