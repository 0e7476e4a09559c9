* ---------------------------------------------------------------------------
* ring_reg.sp            regulated ring with its top-level loads
* ---------------------------------------------------------------------------
* The ring of ring.sp on its regulator: reference, regulator with the fine
* DAC, and the ring on the regulated node, with the same ports, loads and
* drivers, so every deck writer of ring.sp can take it instead.

.subckt ikadro_ring ref_in pll_en dco_en band6 band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ref q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ---------------------------------------------------------------------------
* Code and enable drivers
* ---------------------------------------------------------------------------
* The code drivers stay, because their output resistance on the DCO's
* gates moves the ring by 25 ppm.
Xdrv_pll_en  vss vdd pll_en  pll_en_a  BUFx2_ASAP7_75t_R
Xdrv_dco_en  vss vdd dco_en  dco_en_a  BUFx2_ASAP7_75t_R
Xdrv_band6   vss vdd band6   band6_a   BUFx2_ASAP7_75t_R
Xdrv_band5   vss vdd band5   band5_a   BUFx2_ASAP7_75t_R
Xdrv_band4   vss vdd band4   band4_a   BUFx2_ASAP7_75t_R
Xdrv_band3   vss vdd band3   band3_a   BUFx2_ASAP7_75t_R
Xdrv_band2   vss vdd band2   band2_a   BUFx2_ASAP7_75t_R
Xdrv_band1   vss vdd band1   band1_a   BUFx2_ASAP7_75t_R
Xdrv_band0   vss vdd band0   band0_a   BUFx2_ASAP7_75t_R
Xdrv_fine7   vss vdd fine7   fine7_a   BUFx2_ASAP7_75t_R
Xdrv_fine6   vss vdd fine6   fine6_a   BUFx2_ASAP7_75t_R
Xdrv_fine5   vss vdd fine5   fine5_a   BUFx2_ASAP7_75t_R
Xdrv_fine4   vss vdd fine4   fine4_a   BUFx2_ASAP7_75t_R
Xdrv_fine3   vss vdd fine3   fine3_a   BUFx2_ASAP7_75t_R
Xdrv_fine2   vss vdd fine2   fine2_a   BUFx2_ASAP7_75t_R
Xdrv_fine1   vss vdd fine1   fine1_a   BUFx2_ASAP7_75t_R
Xdrv_fine0   vss vdd fine0   fine0_a   BUFx2_ASAP7_75t_R

* code wire
Cw_pll_en    pll_en_a  vss {1f*cap_spread*wire_scale}
Cw_dco_en    dco_en_a  vss {1f*cap_spread*wire_scale}
Cw_band6     band6_a   vss {1f*cap_spread*wire_scale}
Cw_band5     band5_a   vss {1f*cap_spread*wire_scale}
Cw_band4     band4_a   vss {1f*cap_spread*wire_scale}
Cw_band3     band3_a   vss {1f*cap_spread*wire_scale}
Cw_band2     band2_a   vss {1f*cap_spread*wire_scale}
Cw_band1     band1_a   vss {1f*cap_spread*wire_scale}
Cw_band0     band0_a   vss {1f*cap_spread*wire_scale}
Cw_fine7     fine7_a   vss {1f*cap_spread*wire_scale}
Cw_fine6     fine6_a   vss {1f*cap_spread*wire_scale}
Cw_fine5     fine5_a   vss {1f*cap_spread*wire_scale}
Cw_fine4     fine4_a   vss {1f*cap_spread*wire_scale}
Cw_fine3     fine3_a   vss {1f*cap_spread*wire_scale}
Cw_fine2     fine2_a   vss {1f*cap_spread*wire_scale}
Cw_fine1     fine1_a   vss {1f*cap_spread*wire_scale}
Cw_fine0     fine0_a   vss {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Reference receiver and bias
* ---------------------------------------------------------------------------
Xrefrx  ref_in pll_en_a ref vdd vss refrx
Cw_ref  ref vss {2f*cap_spread*wire_scale}

* counter's retimer and half-flag inputs
* Their clock is held low. Clocked from p0's buffer as in the counter, their
* bare outputs collapsed the time step at the ring's start at ff.
Xretime1 ref vss retime1_n vdd vss counter_tspc
Xhalf1   ref vss half_n    vdd vss counter_tspc
Cw_retime1_n  retime1_n vss {0.15f*cap_spread*wire_scale}
Cw_half_n     half_n    vss {0.15f*cap_spread*wire_scale}

Xbias   pll_en_a vbp vdd vss bias
Cw_vbp  vbp vss {1f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------
Xvref   pll_en_a vref vdd vss vref
Cw_vref vref vss {1f*cap_spread*wire_scale}
Xldo    pll_en_a fine7_a fine6_a fine5_a fine4_a fine3_a fine2_a fine1_a fine0_a vref vbp vring vdd vss ldo
Cw_vring vring vss {1f*cap_spread*wire_scale}
Xdco    dco_en_a band6_a band5_a band4_a band3_a band2_a band1_a band0_a
+ vring p0 p1 p2 p3 p4 p5 p6 p7 vdd vss dcoreg

* phase wire
Cw_p0   p0 vss {0.5f*cap_spread*wire_scale}
Cw_p1   p1 vss {0.5f*cap_spread*wire_scale}
Cw_p2   p2 vss {0.5f*cap_spread*wire_scale}
Cw_p3   p3 vss {0.5f*cap_spread*wire_scale}
Cw_p4   p4 vss {0.5f*cap_spread*wire_scale}
Cw_p5   p5 vss {0.5f*cap_spread*wire_scale}
Cw_p6   p6 vss {0.5f*cap_spread*wire_scale}
Cw_p7   p7 vss {0.5f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Phase samplers
* ---------------------------------------------------------------------------
Xsampler0 ref p0 p4 q0 qb0 vdd vss sampler
Xsampler1 ref p1 p5 q1 qb1 vdd vss sampler
Xsampler2 ref p2 p6 q2 qb2 vdd vss sampler
Xsampler3 ref p3 p7 q3 qb3 vdd vss sampler
Xsampler4 ref p4 p0 q4 qb4 vdd vss sampler
Xsampler5 ref p5 p1 q5 qb5 vdd vss sampler
Xsampler6 ref p6 p2 q6 qb6 vdd vss sampler
Xsampler7 ref p7 p3 q7 qb7 vdd vss sampler

* sampler outputs to the logic, with its receiving gates
Cw_q0   q0  vss {1f*cap_spread*wire_scale}
Cw_qb0  qb0 vss {1f*cap_spread*wire_scale}
Cw_q1   q1  vss {1f*cap_spread*wire_scale}
Cw_qb1  qb1 vss {1f*cap_spread*wire_scale}
Cw_q2   q2  vss {1f*cap_spread*wire_scale}
Cw_qb2  qb2 vss {1f*cap_spread*wire_scale}
Cw_q3   q3  vss {1f*cap_spread*wire_scale}
Cw_qb3  qb3 vss {1f*cap_spread*wire_scale}
Cw_q4   q4  vss {1f*cap_spread*wire_scale}
Cw_qb4  qb4 vss {1f*cap_spread*wire_scale}
Cw_q5   q5  vss {1f*cap_spread*wire_scale}
Cw_qb5  qb5 vss {1f*cap_spread*wire_scale}
Cw_q6   q6  vss {1f*cap_spread*wire_scale}
Cw_qb6  qb6 vss {1f*cap_spread*wire_scale}
Cw_q7   q7  vss {1f*cap_spread*wire_scale}
Cw_qb7  qb7 vss {1f*cap_spread*wire_scale}
Xrx_q0  vss vdd q0  rq0  INVx1_ASAP7_75t_R
Xrx_qb0 vss vdd qb0 rqb0 INVx1_ASAP7_75t_R
Xrx_q1  vss vdd q1  rq1  INVx1_ASAP7_75t_R
Xrx_qb1 vss vdd qb1 rqb1 INVx1_ASAP7_75t_R
Xrx_q2  vss vdd q2  rq2  INVx1_ASAP7_75t_R
Xrx_qb2 vss vdd qb2 rqb2 INVx1_ASAP7_75t_R
Xrx_q3  vss vdd q3  rq3  INVx1_ASAP7_75t_R
Xrx_qb3 vss vdd qb3 rqb3 INVx1_ASAP7_75t_R
Xrx_q4  vss vdd q4  rq4  INVx1_ASAP7_75t_R
Xrx_qb4 vss vdd qb4 rqb4 INVx1_ASAP7_75t_R
Xrx_q5  vss vdd q5  rq5  INVx1_ASAP7_75t_R
Xrx_qb5 vss vdd qb5 rqb5 INVx1_ASAP7_75t_R
Xrx_q6  vss vdd q6  rq6  INVx1_ASAP7_75t_R
Xrx_qb6 vss vdd qb6 rqb6 INVx1_ASAP7_75t_R
Xrx_q7  vss vdd q7  rq7  INVx1_ASAP7_75t_R
Xrx_qb7 vss vdd qb7 rqb7 INVx1_ASAP7_75t_R
Cw_rq0   rq0  vss {0.15f*cap_spread*wire_scale}
Cw_rqb0  rqb0 vss {0.15f*cap_spread*wire_scale}
Cw_rq1   rq1  vss {0.15f*cap_spread*wire_scale}
Cw_rqb1  rqb1 vss {0.15f*cap_spread*wire_scale}
Cw_rq2   rq2  vss {0.15f*cap_spread*wire_scale}
Cw_rqb2  rqb2 vss {0.15f*cap_spread*wire_scale}
Cw_rq3   rq3  vss {0.15f*cap_spread*wire_scale}
Cw_rqb3  rqb3 vss {0.15f*cap_spread*wire_scale}
Cw_rq4   rq4  vss {0.15f*cap_spread*wire_scale}
Cw_rqb4  rqb4 vss {0.15f*cap_spread*wire_scale}
Cw_rq5   rq5  vss {0.15f*cap_spread*wire_scale}
Cw_rqb5  rqb5 vss {0.15f*cap_spread*wire_scale}
Cw_rq6   rq6  vss {0.15f*cap_spread*wire_scale}
Cw_rqb6  rqb6 vss {0.15f*cap_spread*wire_scale}
Cw_rq7   rq7  vss {0.15f*cap_spread*wire_scale}
Cw_rqb7  rqb7 vss {0.15f*cap_spread*wire_scale}

* ---------------------------------------------------------------------------
* Phase buffers
* ---------------------------------------------------------------------------
Xbuf0   vss vdd p0 pb0 BUFx2_ASAP7_75t_R
Xbuf1   vss vdd p1 pb1 BUFx2_ASAP7_75t_R
Xbuf2   vss vdd p2 pb2 BUFx2_ASAP7_75t_R
Xbuf3   vss vdd p3 pb3 BUFx2_ASAP7_75t_R
Xbuf4   vss vdd p4 pb4 BUFx2_ASAP7_75t_R
Xbuf5   vss vdd p5 pb5 BUFx2_ASAP7_75t_R
Xbuf6   vss vdd p6 pb6 BUFx2_ASAP7_75t_R
Xbuf7   vss vdd p7 pb7 BUFx2_ASAP7_75t_R
Cw_pb0  pb0 vss {0.5f*cap_spread*wire_scale}
Cw_pb1  pb1 vss {0.5f*cap_spread*wire_scale}
Cw_pb2  pb2 vss {0.5f*cap_spread*wire_scale}
Cw_pb3  pb3 vss {0.5f*cap_spread*wire_scale}
Cw_pb4  pb4 vss {0.5f*cap_spread*wire_scale}
Cw_pb5  pb5 vss {0.5f*cap_spread*wire_scale}
Cw_pb6  pb6 vss {0.5f*cap_spread*wire_scale}
Cw_pb7  pb7 vss {0.5f*cap_spread*wire_scale}
Xdummy0 vss vdd pb0 pd0 INVx1_ASAP7_75t_R
Xdummy1 vss vdd pb1 pd1 INVx1_ASAP7_75t_R
Xdummy2 vss vdd pb2 pd2 INVx1_ASAP7_75t_R
Xdummy3 vss vdd pb3 pd3 INVx1_ASAP7_75t_R
Xdummy4 vss vdd pb4 pd4 INVx1_ASAP7_75t_R
Xdummy5 vss vdd pb5 pd5 INVx1_ASAP7_75t_R
Xdummy6 vss vdd pb6 pd6 INVx1_ASAP7_75t_R
Xdummy7 vss vdd pb7 pd7 INVx1_ASAP7_75t_R
Cw_pd0   pd0 vss {0.15f*cap_spread*wire_scale}
Cw_pd1   pd1 vss {0.15f*cap_spread*wire_scale}
Cw_pd2   pd2 vss {0.15f*cap_spread*wire_scale}
Cw_pd3   pd3 vss {0.15f*cap_spread*wire_scale}
Cw_pd4   pd4 vss {0.15f*cap_spread*wire_scale}
Cw_pd5   pd5 vss {0.15f*cap_spread*wire_scale}
Cw_pd6   pd6 vss {0.15f*cap_spread*wire_scale}
Cw_pd7   pd7 vss {0.15f*cap_spread*wire_scale}

.ends ikadro_ring
