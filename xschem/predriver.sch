v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=car}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=code0}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=code1}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=code2}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=code3}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=en}
C {opin.sym} -700 -20 0 0 {name=p24 lab=en_b}
C {opin.sym} -600 20 0 0 {name=p9 lab=g0_0}
C {opin.sym} -600 60 0 0 {name=p10 lab=g1_0}
C {opin.sym} -600 100 0 0 {name=p11 lab=g1_1}
C {opin.sym} -600 140 0 0 {name=p12 lab=g2_0}
C {opin.sym} -600 180 0 0 {name=p13 lab=g2_1}
C {opin.sym} -600 220 0 0 {name=p14 lab=g2_2}
C {opin.sym} -600 260 0 0 {name=p15 lab=g2_3}
C {opin.sym} -600 300 0 0 {name=p16 lab=g3_0}
C {opin.sym} -600 340 0 0 {name=p17 lab=g3_1}
C {opin.sym} -600 380 0 0 {name=p18 lab=g3_2}
C {opin.sym} -600 420 0 0 {name=p19 lab=g3_3}
C {opin.sym} -600 460 0 0 {name=p20 lab=g3_4}
C {opin.sym} -600 500 0 0 {name=p21 lab=g3_5}
C {opin.sym} -600 540 0 0 {name=p22 lab=g3_6}
C {opin.sym} -600 580 0 0 {name=p23 lab=g3_7}
T {CARRIER BUFFER} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=Mp1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l12 lab=car}
C {lab_pin.sym} -280 -270 0 0 {name=l13 lab=car_b}
C {lab_pin.sym} -280 -330 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -280 -300 0 0 {name=l15 lab=vdd}
T {keeps the car input under 10 fF while driving the wide second stage} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=Mn1 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l16 lab=car}
C {lab_pin.sym} -280 -180 0 0 {name=l17 lab=car_b}
C {lab_pin.sym} -280 -120 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -280 -150 0 0 {name=l19 lab=vss}
T {half of Mp1} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mp2 L=0.15 W=4.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l20 lab=car_b}
C {lab_pin.sym} 20 -270 0 0 {name=l21 lab=car_buf}
C {lab_pin.sym} 20 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l23 lab=vdd}
T {drives 49 fF of trunk, 15 NAND inputs and the clock inverter with a sharp edge: a slow edge turns threshold mismatch in the units into gate skew} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mn2 L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l24 lab=car_b}
C {lab_pin.sym} 20 -180 0 0 {name=l25 lab=car_buf}
C {lab_pin.sym} 20 -120 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l27 lab=vss}
T {half of Mp2} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mp3 L=0.15 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l28 lab=car_buf}
C {lab_pin.sym} 320 -270 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 320 -330 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l31 lab=vdd}
T {opens the units soon after the carrier falls, so a code bit is written before the next rise; 15 clock gates and 21 fF of trunk} 340 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=Mn3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l32 lab=car_buf}
C {lab_pin.sym} 320 -180 0 0 {name=l33 lab=clk_b}
C {lab_pin.sym} 320 -120 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 320 -150 0 0 {name=l35 lab=vss}
T {shuts the units soon after the carrier rises} 340 -160 0 0 0.2 0.2 {}
T {MASTER LATCHES} -700 -1700 0 0 0.2 0.2 {}
T {Each master takes its code bit while the carrier is high and hands it to the unit latches at the falling edge.
A code that arrives just before a rising edge then waits a cycle instead of cutting the first gate pulse.} -700 -1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -1400 0 0 {name=Mp4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -1400 0 0 {name=l200 lab=clk_b}
C {lab_pin.sym} -680 -1430 0 0 {name=l201 lab=clk_en}
C {lab_pin.sym} -680 -1370 0 0 {name=l202 lab=clk}
C {lab_pin.sym} -680 -1400 0 0 {name=l203 lab=vdd}
T {a slow rise keeps the masters shut until the units have closed; twice minimum in the NOR stack} -660 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -1850 0 0 {name=Mp4e L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -1850 0 0 {name=lr1 lab=en_b}
C {lab_pin.sym} -680 -1820 0 0 {name=lr2 lab=clk_en}
C {lab_pin.sym} -680 -1880 0 0 {name=lr3 lab=vdd}
C {lab_pin.sym} -680 -1850 0 0 {name=lr4 lab=vdd}
T {NOR with en_b, as Mp4} -660 -1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -1250 0 0 {name=Mn4e L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 -1250 0 0 {name=lr5 lab=en_b}
C {lab_pin.sym} -980 -1280 0 0 {name=lr6 lab=clk}
C {lab_pin.sym} -980 -1220 0 0 {name=lr7 lab=vss}
C {lab_pin.sym} -980 -1250 0 0 {name=lr8 lab=vss}
T {holds clk low while en is low} -960 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -1250 0 0 {name=Mn4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -720 -1250 0 0 {name=l204 lab=clk_b}
C {lab_pin.sym} -680 -1280 0 0 {name=l205 lab=clk}
C {lab_pin.sym} -680 -1220 0 0 {name=l206 lab=vss}
C {lab_pin.sym} -680 -1250 0 0 {name=l207 lab=vss}
T {minimum} -660 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1400 0 0 {name=Mip0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -1400 0 0 {name=l210 lab=code0}
C {lab_pin.sym} -280 -1430 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} -280 -1370 0 0 {name=l212 lab=code0_b}
C {lab_pin.sym} -280 -1400 0 0 {name=l213 lab=vdd}
T {minimum} -260 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -1250 0 0 {name=Min0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -1250 0 0 {name=l214 lab=code0}
C {lab_pin.sym} -280 -1280 0 0 {name=l215 lab=code0_b}
C {lab_pin.sym} -280 -1220 0 0 {name=l216 lab=vss}
C {lab_pin.sym} -280 -1250 0 0 {name=l217 lab=vss}
T {minimum} -260 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1250 0 0 {name=Mset0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -1250 0 0 {name=l218 lab=code0}
C {lab_pin.sym} 20 -1280 0 0 {name=l219 lab=master0_b}
C {lab_pin.sym} 20 -1220 0 0 {name=l220 lab=master0_write}
C {lab_pin.sym} 20 -1250 0 0 {name=l221 lab=vss}
T {with Mclk beats a short keeper pfet by about 2.5 to 1} 40 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1250 0 0 {name=Mreset0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -1250 0 0 {name=l222 lab=code0_b}
C {lab_pin.sym} 320 -1280 0 0 {name=l223 lab=master0}
C {lab_pin.sym} 320 -1220 0 0 {name=l224 lab=master0_write}
C {lab_pin.sym} 320 -1250 0 0 {name=l225 lab=vss}
T {as Mset0} 340 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -1100 0 0 {name=Mclk0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -1100 0 0 {name=l226 lab=clk}
C {lab_pin.sym} 170 -1130 0 0 {name=l227 lab=master0_write}
C {lab_pin.sym} 170 -1070 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 170 -1100 0 0 {name=l229 lab=vss}
T {as Mset0, on only while the carrier is high} 190 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1400 0 0 {name=Mkp0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -1400 0 0 {name=l230 lab=master0}
C {lab_pin.sym} 620 -1430 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 620 -1370 0 0 {name=l232 lab=master0_b}
C {lab_pin.sym} 620 -1400 0 0 {name=l233 lab=vdd}
T {short, so the released node rises fast} 640 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1250 0 0 {name=Mkn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -1250 0 0 {name=l234 lab=master0}
C {lab_pin.sym} 620 -1280 0 0 {name=l235 lab=master0_b}
C {lab_pin.sym} 620 -1220 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 620 -1250 0 0 {name=l237 lab=vss}
T {minimum} 640 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1400 0 0 {name=Mfp0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1400 0 0 {name=l238 lab=master0_b}
C {lab_pin.sym} 920 -1430 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 920 -1370 0 0 {name=l240 lab=master0}
C {lab_pin.sym} 920 -1400 0 0 {name=l241 lab=vdd}
T {as Mkp0} 940 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1250 0 0 {name=Mfn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -1250 0 0 {name=l242 lab=master0_b}
C {lab_pin.sym} 920 -1280 0 0 {name=l243 lab=master0}
C {lab_pin.sym} 920 -1220 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 920 -1250 0 0 {name=l245 lab=vss}
T {minimum} 940 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1400 0 0 {name=Mbp0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1400 0 0 {name=l246 lab=master0_b}
C {lab_pin.sym} 1220 -1430 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1220 -1370 0 0 {name=l248 lab=code0_buf}
C {lab_pin.sym} 1220 -1400 0 0 {name=l249 lab=vdd}
T {scaled to 1 unit code input and wire} 1240 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1250 0 0 {name=Mbn0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -1250 0 0 {name=l250 lab=master0_b}
C {lab_pin.sym} 1220 -1280 0 0 {name=l251 lab=code0_buf}
C {lab_pin.sym} 1220 -1220 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 1220 -1250 0 0 {name=l253 lab=vss}
T {half of Mbp0} 1240 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=Mip1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1400 0 0 {name=l256 lab=code1}
C {lab_pin.sym} 1820 -1430 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1820 -1370 0 0 {name=l258 lab=code1_b}
C {lab_pin.sym} 1820 -1400 0 0 {name=l259 lab=vdd}
T {minimum} 1840 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1250 0 0 {name=Min1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -1250 0 0 {name=l260 lab=code1}
C {lab_pin.sym} 1820 -1280 0 0 {name=l261 lab=code1_b}
C {lab_pin.sym} 1820 -1220 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 1820 -1250 0 0 {name=l263 lab=vss}
T {minimum} 1840 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1250 0 0 {name=Mset1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -1250 0 0 {name=l264 lab=code1}
C {lab_pin.sym} 2120 -1280 0 0 {name=l265 lab=master1_b}
C {lab_pin.sym} 2120 -1220 0 0 {name=l266 lab=master1_write}
C {lab_pin.sym} 2120 -1250 0 0 {name=l267 lab=vss}
T {with Mclk beats a short keeper pfet by about 2.5 to 1} 2140 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1250 0 0 {name=Mreset1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -1250 0 0 {name=l268 lab=code1_b}
C {lab_pin.sym} 2420 -1280 0 0 {name=l269 lab=master1}
C {lab_pin.sym} 2420 -1220 0 0 {name=l270 lab=master1_write}
C {lab_pin.sym} 2420 -1250 0 0 {name=l271 lab=vss}
T {as Mset1} 2440 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -1100 0 0 {name=Mclk1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 -1100 0 0 {name=l272 lab=clk}
C {lab_pin.sym} 2270 -1130 0 0 {name=l273 lab=master1_write}
C {lab_pin.sym} 2270 -1070 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 2270 -1100 0 0 {name=l275 lab=vss}
T {as Mset1, on only while the carrier is high} 2290 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1400 0 0 {name=Mkp1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -1400 0 0 {name=l276 lab=master1}
C {lab_pin.sym} 2720 -1430 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2720 -1370 0 0 {name=l278 lab=master1_b}
C {lab_pin.sym} 2720 -1400 0 0 {name=l279 lab=vdd}
T {short, so the released node rises fast} 2740 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -1250 0 0 {name=Mkn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -1250 0 0 {name=l280 lab=master1}
C {lab_pin.sym} 2720 -1280 0 0 {name=l281 lab=master1_b}
C {lab_pin.sym} 2720 -1220 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 2720 -1250 0 0 {name=l283 lab=vss}
T {minimum} 2740 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -1400 0 0 {name=Mfp1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -1400 0 0 {name=l284 lab=master1_b}
C {lab_pin.sym} 3020 -1430 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 3020 -1370 0 0 {name=l286 lab=master1}
C {lab_pin.sym} 3020 -1400 0 0 {name=l287 lab=vdd}
T {as Mkp1} 3040 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1250 0 0 {name=Mfn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -1250 0 0 {name=l288 lab=master1_b}
C {lab_pin.sym} 3020 -1280 0 0 {name=l289 lab=master1}
C {lab_pin.sym} 3020 -1220 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 3020 -1250 0 0 {name=l291 lab=vss}
T {minimum} 3040 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -1400 0 0 {name=Mbp1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -1400 0 0 {name=l292 lab=master1_b}
C {lab_pin.sym} 3320 -1430 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 3320 -1370 0 0 {name=l294 lab=code1_buf}
C {lab_pin.sym} 3320 -1400 0 0 {name=l295 lab=vdd}
T {scaled to 2 unit code inputs and wire} 3340 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1250 0 0 {name=Mbn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -1250 0 0 {name=l296 lab=master1_b}
C {lab_pin.sym} 3320 -1280 0 0 {name=l297 lab=code1_buf}
C {lab_pin.sym} 3320 -1220 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 3320 -1250 0 0 {name=l299 lab=vss}
T {half of Mbp1} 3340 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -1400 0 0 {name=Mip2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -1400 0 0 {name=l302 lab=code2}
C {lab_pin.sym} 3920 -1430 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 3920 -1370 0 0 {name=l304 lab=code2_b}
C {lab_pin.sym} 3920 -1400 0 0 {name=l305 lab=vdd}
T {minimum} 3940 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -1250 0 0 {name=Min2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -1250 0 0 {name=l306 lab=code2}
C {lab_pin.sym} 3920 -1280 0 0 {name=l307 lab=code2_b}
C {lab_pin.sym} 3920 -1220 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 3920 -1250 0 0 {name=l309 lab=vss}
T {minimum} 3940 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -1250 0 0 {name=Mset2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -1250 0 0 {name=l310 lab=code2}
C {lab_pin.sym} 4220 -1280 0 0 {name=l311 lab=master2_b}
C {lab_pin.sym} 4220 -1220 0 0 {name=l312 lab=master2_write}
C {lab_pin.sym} 4220 -1250 0 0 {name=l313 lab=vss}
T {with Mclk beats a short keeper pfet by about 2.5 to 1} 4240 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -1250 0 0 {name=Mreset2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -1250 0 0 {name=l314 lab=code2_b}
C {lab_pin.sym} 4520 -1280 0 0 {name=l315 lab=master2}
C {lab_pin.sym} 4520 -1220 0 0 {name=l316 lab=master2_write}
C {lab_pin.sym} 4520 -1250 0 0 {name=l317 lab=vss}
T {as Mset2} 4540 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 -1100 0 0 {name=Mclk2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4330 -1100 0 0 {name=l318 lab=clk}
C {lab_pin.sym} 4370 -1130 0 0 {name=l319 lab=master2_write}
C {lab_pin.sym} 4370 -1070 0 0 {name=l320 lab=vss}
C {lab_pin.sym} 4370 -1100 0 0 {name=l321 lab=vss}
T {as Mset2, on only while the carrier is high} 4390 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -1400 0 0 {name=Mkp2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -1400 0 0 {name=l322 lab=master2}
C {lab_pin.sym} 4820 -1430 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 4820 -1370 0 0 {name=l324 lab=master2_b}
C {lab_pin.sym} 4820 -1400 0 0 {name=l325 lab=vdd}
T {short, so the released node rises fast} 4840 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -1250 0 0 {name=Mkn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 -1250 0 0 {name=l326 lab=master2}
C {lab_pin.sym} 4820 -1280 0 0 {name=l327 lab=master2_b}
C {lab_pin.sym} 4820 -1220 0 0 {name=l328 lab=vss}
C {lab_pin.sym} 4820 -1250 0 0 {name=l329 lab=vss}
T {minimum} 4840 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -1400 0 0 {name=Mfp2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -1400 0 0 {name=l330 lab=master2_b}
C {lab_pin.sym} 5120 -1430 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 5120 -1370 0 0 {name=l332 lab=master2}
C {lab_pin.sym} 5120 -1400 0 0 {name=l333 lab=vdd}
T {as Mkp2} 5140 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -1250 0 0 {name=Mfn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5080 -1250 0 0 {name=l334 lab=master2_b}
C {lab_pin.sym} 5120 -1280 0 0 {name=l335 lab=master2}
C {lab_pin.sym} 5120 -1220 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 5120 -1250 0 0 {name=l337 lab=vss}
T {minimum} 5140 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -1400 0 0 {name=Mbp2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -1400 0 0 {name=l338 lab=master2_b}
C {lab_pin.sym} 5420 -1430 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 5420 -1370 0 0 {name=l340 lab=code2_buf}
C {lab_pin.sym} 5420 -1400 0 0 {name=l341 lab=vdd}
T {scaled to 4 unit code inputs and wire} 5440 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -1250 0 0 {name=Mbn2 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 -1250 0 0 {name=l342 lab=master2_b}
C {lab_pin.sym} 5420 -1280 0 0 {name=l343 lab=code2_buf}
C {lab_pin.sym} 5420 -1220 0 0 {name=l344 lab=vss}
C {lab_pin.sym} 5420 -1250 0 0 {name=l345 lab=vss}
T {half of Mbp2} 5440 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -1400 0 0 {name=Mip3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -1400 0 0 {name=l348 lab=code3}
C {lab_pin.sym} 6020 -1430 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 6020 -1370 0 0 {name=l350 lab=code3_b}
C {lab_pin.sym} 6020 -1400 0 0 {name=l351 lab=vdd}
T {minimum} 6040 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -1250 0 0 {name=Min3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 -1250 0 0 {name=l352 lab=code3}
C {lab_pin.sym} 6020 -1280 0 0 {name=l353 lab=code3_b}
C {lab_pin.sym} 6020 -1220 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 6020 -1250 0 0 {name=l355 lab=vss}
T {minimum} 6040 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -1250 0 0 {name=Mset3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6280 -1250 0 0 {name=l356 lab=code3}
C {lab_pin.sym} 6320 -1280 0 0 {name=l357 lab=master3_b}
C {lab_pin.sym} 6320 -1220 0 0 {name=l358 lab=master3_write}
C {lab_pin.sym} 6320 -1250 0 0 {name=l359 lab=vss}
T {with Mclk beats a short keeper pfet by about 2.5 to 1} 6340 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -1250 0 0 {name=Mreset3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6580 -1250 0 0 {name=l360 lab=code3_b}
C {lab_pin.sym} 6620 -1280 0 0 {name=l361 lab=master3}
C {lab_pin.sym} 6620 -1220 0 0 {name=l362 lab=master3_write}
C {lab_pin.sym} 6620 -1250 0 0 {name=l363 lab=vss}
T {as Mset3} 6640 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6450 -1100 0 0 {name=Mclk3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6430 -1100 0 0 {name=l364 lab=clk}
C {lab_pin.sym} 6470 -1130 0 0 {name=l365 lab=master3_write}
C {lab_pin.sym} 6470 -1070 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 6470 -1100 0 0 {name=l367 lab=vss}
T {as Mset3, on only while the carrier is high} 6490 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -1400 0 0 {name=Mkp3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6880 -1400 0 0 {name=l368 lab=master3}
C {lab_pin.sym} 6920 -1430 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 6920 -1370 0 0 {name=l370 lab=master3_b}
C {lab_pin.sym} 6920 -1400 0 0 {name=l371 lab=vdd}
T {short, so the released node rises fast} 6940 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -1250 0 0 {name=Mkn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6880 -1250 0 0 {name=l372 lab=master3}
C {lab_pin.sym} 6920 -1280 0 0 {name=l373 lab=master3_b}
C {lab_pin.sym} 6920 -1220 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 6920 -1250 0 0 {name=l375 lab=vss}
T {minimum} 6940 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -1400 0 0 {name=Mfp3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 -1400 0 0 {name=l376 lab=master3_b}
C {lab_pin.sym} 7220 -1430 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 7220 -1370 0 0 {name=l378 lab=master3}
C {lab_pin.sym} 7220 -1400 0 0 {name=l379 lab=vdd}
T {as Mkp3} 7240 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -1250 0 0 {name=Mfn3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 -1250 0 0 {name=l380 lab=master3_b}
C {lab_pin.sym} 7220 -1280 0 0 {name=l381 lab=master3}
C {lab_pin.sym} 7220 -1220 0 0 {name=l382 lab=vss}
C {lab_pin.sym} 7220 -1250 0 0 {name=l383 lab=vss}
T {minimum} 7240 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7500 -1400 0 0 {name=Mbp3 L=0.15 W=2.52 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7480 -1400 0 0 {name=l384 lab=master3_b}
C {lab_pin.sym} 7520 -1430 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 7520 -1370 0 0 {name=l386 lab=code3_buf}
C {lab_pin.sym} 7520 -1400 0 0 {name=l387 lab=vdd}
T {scaled to 8 unit code inputs and wire} 7540 -1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 -1250 0 0 {name=Mbn3 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7480 -1250 0 0 {name=l388 lab=master3_b}
C {lab_pin.sym} 7520 -1280 0 0 {name=l389 lab=code3_buf}
C {lab_pin.sym} 7520 -1220 0 0 {name=l390 lab=vss}
C {lab_pin.sym} 7520 -1250 0 0 {name=l391 lab=vss}
T {half of Mbp3} 7540 -1260 0 0 0.2 0.2 {}

T {UNIT CHAINS} -300 20 0 0 0.2 0.2 {}
C {predriver_unit.sym} -300 200 0 0 {name=x0}
C {lab_pin.sym} -300 110 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -300 290 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -370 160 0 0 {name=l52 lab=car_buf}
C {lab_pin.sym} -370 200 0 0 {name=l53 lab=clk_b}
C {lab_pin.sym} -370 240 0 0 {name=l54 lab=code0_buf}
C {lab_pin.sym} -230 200 0 0 {name=l55 lab=g0_0}
C {lab_pin.sym} -370 260 0 0 {name=lclr0 lab=clear}
C {predriver_unit.sym} -50 200 0 0 {name=x1}
C {lab_pin.sym} -50 110 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -50 290 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -120 160 0 0 {name=l58 lab=car_buf}
C {lab_pin.sym} -120 200 0 0 {name=l59 lab=clk_b}
C {lab_pin.sym} -120 240 0 0 {name=l60 lab=code1_buf}
C {lab_pin.sym} 20 200 0 0 {name=l61 lab=g1_0}
C {lab_pin.sym} -120 260 0 0 {name=lclr1 lab=clear}
C {predriver_unit.sym} 200 200 0 0 {name=x2}
C {lab_pin.sym} 200 110 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 200 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 130 160 0 0 {name=l64 lab=car_buf}
C {lab_pin.sym} 130 200 0 0 {name=l65 lab=clk_b}
C {lab_pin.sym} 130 240 0 0 {name=l66 lab=code1_buf}
C {lab_pin.sym} 270 200 0 0 {name=l67 lab=g1_1}
C {lab_pin.sym} 130 260 0 0 {name=lclr2 lab=clear}
C {predriver_unit.sym} 450 200 0 0 {name=x3}
C {lab_pin.sym} 450 110 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 450 290 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l70 lab=car_buf}
C {lab_pin.sym} 380 200 0 0 {name=l71 lab=clk_b}
C {lab_pin.sym} 380 240 0 0 {name=l72 lab=code2_buf}
C {lab_pin.sym} 520 200 0 0 {name=l73 lab=g2_0}
C {lab_pin.sym} 380 260 0 0 {name=lclr3 lab=clear}
C {predriver_unit.sym} 700 200 0 0 {name=x4}
C {lab_pin.sym} 700 110 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 700 290 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 630 160 0 0 {name=l76 lab=car_buf}
C {lab_pin.sym} 630 200 0 0 {name=l77 lab=clk_b}
C {lab_pin.sym} 630 240 0 0 {name=l78 lab=code2_buf}
C {lab_pin.sym} 770 200 0 0 {name=l79 lab=g2_1}
C {lab_pin.sym} 630 260 0 0 {name=lclr4 lab=clear}
C {predriver_unit.sym} 950 200 0 0 {name=x5}
C {lab_pin.sym} 950 110 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 950 290 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 880 160 0 0 {name=l82 lab=car_buf}
C {lab_pin.sym} 880 200 0 0 {name=l83 lab=clk_b}
C {lab_pin.sym} 880 240 0 0 {name=l84 lab=code2_buf}
C {lab_pin.sym} 1020 200 0 0 {name=l85 lab=g2_2}
C {lab_pin.sym} 880 260 0 0 {name=lclr5 lab=clear}
C {predriver_unit.sym} 1200 200 0 0 {name=x6}
C {lab_pin.sym} 1200 110 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1200 290 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1130 160 0 0 {name=l88 lab=car_buf}
C {lab_pin.sym} 1130 200 0 0 {name=l89 lab=clk_b}
C {lab_pin.sym} 1130 240 0 0 {name=l90 lab=code2_buf}
C {lab_pin.sym} 1270 200 0 0 {name=l91 lab=g2_3}
C {lab_pin.sym} 1130 260 0 0 {name=lclr6 lab=clear}
C {predriver_unit.sym} 1450 200 0 0 {name=x7}
C {lab_pin.sym} 1450 110 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1450 290 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1380 160 0 0 {name=l94 lab=car_buf}
C {lab_pin.sym} 1380 200 0 0 {name=l95 lab=clk_b}
C {lab_pin.sym} 1380 240 0 0 {name=l96 lab=code3_buf}
C {lab_pin.sym} 1520 200 0 0 {name=l97 lab=g3_0}
C {lab_pin.sym} 1380 260 0 0 {name=lclr7 lab=clear}
C {predriver_unit.sym} 1700 200 0 0 {name=x8}
C {lab_pin.sym} 1700 110 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1700 290 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1630 160 0 0 {name=l100 lab=car_buf}
C {lab_pin.sym} 1630 200 0 0 {name=l101 lab=clk_b}
C {lab_pin.sym} 1630 240 0 0 {name=l102 lab=code3_buf}
C {lab_pin.sym} 1770 200 0 0 {name=l103 lab=g3_1}
C {lab_pin.sym} 1630 260 0 0 {name=lclr8 lab=clear}
C {predriver_unit.sym} 1950 200 0 0 {name=x9}
C {lab_pin.sym} 1950 110 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1950 290 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1880 160 0 0 {name=l106 lab=car_buf}
C {lab_pin.sym} 1880 200 0 0 {name=l107 lab=clk_b}
C {lab_pin.sym} 1880 240 0 0 {name=l108 lab=code3_buf}
C {lab_pin.sym} 2020 200 0 0 {name=l109 lab=g3_2}
C {lab_pin.sym} 1880 260 0 0 {name=lclr9 lab=clear}
C {predriver_unit.sym} 2200 200 0 0 {name=x10}
C {lab_pin.sym} 2200 110 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2200 290 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2130 160 0 0 {name=l112 lab=car_buf}
C {lab_pin.sym} 2130 200 0 0 {name=l113 lab=clk_b}
C {lab_pin.sym} 2130 240 0 0 {name=l114 lab=code3_buf}
C {lab_pin.sym} 2270 200 0 0 {name=l115 lab=g3_3}
C {lab_pin.sym} 2130 260 0 0 {name=lclr10 lab=clear}
C {predriver_unit.sym} 2450 200 0 0 {name=x11}
C {lab_pin.sym} 2450 110 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2450 290 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2380 160 0 0 {name=l118 lab=car_buf}
C {lab_pin.sym} 2380 200 0 0 {name=l119 lab=clk_b}
C {lab_pin.sym} 2380 240 0 0 {name=l120 lab=code3_buf}
C {lab_pin.sym} 2520 200 0 0 {name=l121 lab=g3_4}
C {lab_pin.sym} 2380 260 0 0 {name=lclr11 lab=clear}
C {predriver_unit.sym} 2700 200 0 0 {name=x12}
C {lab_pin.sym} 2700 110 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2700 290 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2630 160 0 0 {name=l124 lab=car_buf}
C {lab_pin.sym} 2630 200 0 0 {name=l125 lab=clk_b}
C {lab_pin.sym} 2630 240 0 0 {name=l126 lab=code3_buf}
C {lab_pin.sym} 2770 200 0 0 {name=l127 lab=g3_5}
C {lab_pin.sym} 2630 260 0 0 {name=lclr12 lab=clear}
C {predriver_unit.sym} 2950 200 0 0 {name=x13}
C {lab_pin.sym} 2950 110 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2950 290 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2880 160 0 0 {name=l130 lab=car_buf}
C {lab_pin.sym} 2880 200 0 0 {name=l131 lab=clk_b}
C {lab_pin.sym} 2880 240 0 0 {name=l132 lab=code3_buf}
C {lab_pin.sym} 3020 200 0 0 {name=l133 lab=g3_6}
C {lab_pin.sym} 2880 260 0 0 {name=lclr13 lab=clear}
C {predriver_unit.sym} 3200 200 0 0 {name=x14}
C {lab_pin.sym} 3200 110 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 3200 290 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3130 160 0 0 {name=l136 lab=car_buf}
C {lab_pin.sym} 3130 200 0 0 {name=l137 lab=clk_b}
C {lab_pin.sym} 3130 240 0 0 {name=l138 lab=code3_buf}
C {lab_pin.sym} 3270 200 0 0 {name=l139 lab=g3_7}
C {lab_pin.sym} 3130 260 0 0 {name=lclr14 lab=clear}
T {15 identical chains, one per switch unit, grouped 1, 2, 4 and 8 by bit} -300 320 0 0 0.2 0.2 {}
T {CLEAR} -1400 -300 0 0 0.2 0.2 {}
T {The masters clear at once and the units then take code 0 at the next carrier low half, so a running gate pulse ends normally.
The units' own clear follows en_b about 3 ns later, for a carrier that is absent or has stopped high.} -1400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1700 200 0 0 {name=Rd W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1700 170 0 0 {name=ld1 lab=en_b}
C {lab_pin.sym} -1700 230 0 0 {name=ld2 lab=clear_rc}
C {lab_pin.sym} -1720 200 0 0 {name=ld3 lab=vss}
T {about 50 kohm, with Cd about 3 ns to half supply, longer than a carrier period at ff} -1680 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1700 400 0 0 {name=Cd W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -1700 370 0 0 {name=ld4 lab=clear_rc}
C {lab_pin.sym} -1700 430 0 0 {name=ld5 lab=vss}
T {about 100 fF} -1680 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 200 0 0 {name=Mpd1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 200 0 0 {name=ld6 lab=clear_rc}
C {lab_pin.sym} -1380 230 0 0 {name=ld7 lab=clear_b}
C {lab_pin.sym} -1380 170 0 0 {name=ld8 lab=vdd}
C {lab_pin.sym} -1380 200 0 0 {name=ld9 lab=vdd}
T {minimum, squares up the RC edge} -1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 350 0 0 {name=Mnd1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 350 0 0 {name=ld10 lab=clear_rc}
C {lab_pin.sym} -1380 320 0 0 {name=ld11 lab=clear_b}
C {lab_pin.sym} -1380 380 0 0 {name=ld12 lab=vss}
C {lab_pin.sym} -1380 350 0 0 {name=ld13 lab=vss}
T {minimum} -1360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 200 0 0 {name=Mpd2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 200 0 0 {name=ld14 lab=clear_b}
C {lab_pin.sym} -1080 230 0 0 {name=ld15 lab=clear}
C {lab_pin.sym} -1080 170 0 0 {name=ld16 lab=vdd}
C {lab_pin.sym} -1080 200 0 0 {name=ld17 lab=vdd}
T {drives the 15 unit clears} -1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 350 0 0 {name=Mnd2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 350 0 0 {name=ld18 lab=clear_b}
C {lab_pin.sym} -1080 320 0 0 {name=ld19 lab=clear}
C {lab_pin.sym} -1080 380 0 0 {name=ld20 lab=vss}
C {lab_pin.sym} -1080 350 0 0 {name=ld21 lab=vss}
T {half of Mpd2} -1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -200 0 0 {name=Mpen L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -200 0 0 {name=lc1 lab=en}
C {lab_pin.sym} -1380 -170 0 0 {name=lc2 lab=en_b}
C {lab_pin.sym} -1380 -230 0 0 {name=lc3 lab=vdd}
C {lab_pin.sym} -1380 -200 0 0 {name=lc4 lab=vdd}
T {drives the master clears, the clk NOR and the delay} -1360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -50 0 0 {name=Mnen L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -50 0 0 {name=lc5 lab=en}
C {lab_pin.sym} -1380 -80 0 0 {name=lc6 lab=en_b}
C {lab_pin.sym} -1380 -20 0 0 {name=lc7 lab=vss}
C {lab_pin.sym} -1380 -50 0 0 {name=lc8 lab=vss}
T {minimum} -1360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1500 -950 0 0 {name=Mclr0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1520 -950 0 0 {name=lm0a lab=en_b}
C {lab_pin.sym} -1480 -980 0 0 {name=lm0b lab=master0}
C {lab_pin.sym} -1480 -920 0 0 {name=lm0c lab=vss}
C {lab_pin.sym} -1480 -950 0 0 {name=lm0d lab=vss}
T {clears the master while en is low, its clock is off} -1460 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -950 0 0 {name=Mclr1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -950 0 0 {name=lm1a lab=en_b}
C {lab_pin.sym} -480 -980 0 0 {name=lm1b lab=master1}
C {lab_pin.sym} -480 -920 0 0 {name=lm1c lab=vss}
C {lab_pin.sym} -480 -950 0 0 {name=lm1d lab=vss}
T {as Mclr0} -460 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -950 0 0 {name=Mclr2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -950 0 0 {name=lm2a lab=en_b}
C {lab_pin.sym} 520 -980 0 0 {name=lm2b lab=master2}
C {lab_pin.sym} 520 -920 0 0 {name=lm2c lab=vss}
C {lab_pin.sym} 520 -950 0 0 {name=lm2d lab=vss}
T {as Mclr0} 540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -950 0 0 {name=Mclr3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -950 0 0 {name=lm3a lab=en_b}
C {lab_pin.sym} 1520 -980 0 0 {name=lm3b lab=master3}
C {lab_pin.sym} 1520 -920 0 0 {name=lm3c lab=vss}
C {lab_pin.sym} 1520 -950 0 0 {name=lm3d lab=vss}
T {as Mclr0} 1540 -960 0 0 0.2 0.2 {}
