* ---------------------------------------------------------------------------
* dco_model.sp           behavioural DCO fitted to the dco bench
* ---------------------------------------------------------------------------
* Stands in for analog/dco.sp in the settling run only. The fine code is read
* from the driven code nets, lagged by the DAC's settling, and integrated into
* a phase in cycles. The tuning curve is a quadratic about fine_c, fitted at
* the loop's band and corner. Band bits load the nets but do not tune the model.

.subckt dco_model en band6 band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 vbp p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
+ f_c=4e9 fine_c=128 kdco=1.25e6 kquad=0 tau=100p phase0=0.75 sharp=2.5 rout=2k

* code nets
Cb6 band6 vss 0.1f
Cb5 band5 vss 0.1f
Cb4 band4 vss 0.1f
Cb3 band3 vss 0.1f
Cb2 band2 vss 0.1f
Cb1 band1 vss 0.1f
Cb0 band0 vss 0.1f
Cvbp vbp vss 0.1f

* fine code
Bcode code vss V = 128*(0.5+0.5*tanh((v(fine7,vss)-0.5*v(vdd,vss))*50))
+ + 64*(0.5+0.5*tanh((v(fine6,vss)-0.5*v(vdd,vss))*50))
+ + 32*(0.5+0.5*tanh((v(fine5,vss)-0.5*v(vdd,vss))*50))
+ + 16*(0.5+0.5*tanh((v(fine4,vss)-0.5*v(vdd,vss))*50))
+ + 8*(0.5+0.5*tanh((v(fine3,vss)-0.5*v(vdd,vss))*50))
+ + 4*(0.5+0.5*tanh((v(fine2,vss)-0.5*v(vdd,vss))*50))
+ + 2*(0.5+0.5*tanh((v(fine1,vss)-0.5*v(vdd,vss))*50))
+ + 1*(0.5+0.5*tanh((v(fine0,vss)-0.5*v(vdd,vss))*50))
Rlag code settled 1k
Clag settled vss {tau/1k}

* phase in cycles
Bfreq phase vss I = v(en,vss) < 0.5*v(vdd,vss) ? 0 : -(f_c + kdco*(v(settled)-fine_c) + kquad*(v(settled)-fine_c)**2)
Cphase phase vss 1
Rphase phase vss 1e9

* eight phases, p[k] k/8 cycle behind p0
Bp0 d0 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-0/8))))
Bp1 d1 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-1/8))))
Bp2 d2 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-2/8))))
Bp3 d3 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-3/8))))
Bp4 d4 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-4/8))))
Bp5 d5 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-5/8))))
Bp6 d6 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-6/8))))
Bp7 d7 vss V = 0.5*v(vdd,vss)*(1+tanh(sharp*sin(2*pi*(v(phase)+phase0-7/8))))
Rp0 d0 p0 {rout}
Rp1 d1 p1 {rout}
Rp2 d2 p2 {rout}
Rp3 d3 p3 {rout}
Rp4 d4 p4 {rout}
Rp5 d5 p5 {rout}
Rp6 d6 p6 {rout}
Rp7 d7 p7 {rout}
.ends dco_model
