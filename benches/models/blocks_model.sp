* ---------------------------------------------------------------------------
* blocks_model.sp        behavioural blocks for loop bring-up
* ---------------------------------------------------------------------------
* Stand-ins used only while the loop is brought up one block at a time. Each
* keeps the ports of its transistor block and drives through a resistor.

* ---------------------------------------------------------------------------
* Reference receiver
* ---------------------------------------------------------------------------
.subckt refrx_model ref_in en ref vdd vss threshold=0.175 rout=200
Cin ref_in vss 0.5f
Bout drive vss V = v(en,vss) > 0.5*v(vdd,vss) ? 0.5*v(vdd,vss)*(1+tanh((v(ref_in,vss)-threshold)*60)) : 0
Rout drive ref {rout}
.ends refrx_model

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
.subckt bias_model en vbp vdd vss vbias=0.4 rout=10k
Bout drive vss V = v(en,vss) > 0.5*v(vdd,vss) ? vbias : v(vdd,vss)
Rout drive vbp {rout}
.ends bias_model

* ---------------------------------------------------------------------------
* Sampler
* ---------------------------------------------------------------------------
.subckt sampler_model clk inp inn q qb vdd vss rout=1k
Cclk clk vss 0.3f
Cinp inp vss 0.1f
Cinn inn vss 0.1f
Bdiff diff vss V = 0.5*v(vdd,vss)*(1+tanh((v(inp,vss)-v(inn,vss))*1000))
Ain [diff clk] [ddiff dclk] sampler_in
.model sampler_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
Aff ddiff dclk null null dq dqb sampler_ff
.model sampler_ff d_dff clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
Aout [dq dqb] [q_drive qb_drive] sampler_out
.model sampler_out dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p
Rq q_drive q {rout}
Rqb qb_drive qb {rout}
.ends sampler_model

* ---------------------------------------------------------------------------
* Counter, gated in the phase loop
* ---------------------------------------------------------------------------
.subckt counter_model en clk ref count5 count4 count3 count2 count1 count0 half vdd vss
Cclk clk vss 0.3f
Cref ref vss 0.3f
R5 count5 vss 1k
R4 count4 vss 1k
R3 count3 vss 1k
R2 count2 vss 1k
R1 count1 vss 1k
R0 count0 vss 1k
Rh half vss 1k
.ends counter_model

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------
.subckt outbuf_model in en out vdd vss rout=100
Cin in vss 0.3f
Bout drive vss V = v(en,vss) > 0.5*v(vdd,vss) ? 0.5*v(vdd,vss)*(1+tanh((v(in,vss)-0.5*v(vdd,vss))*60)) : 0
Rout drive out {rout}
.ends outbuf_model
