v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -20 0 0 {name=p3 lab=in}
C {opin.sym} -600 20 0 0 {name=p4 lab=out}
T {REPLICA BIAS} -260 160 0 0 0.4 0.4 {}
T {INVERTER CHAIN} -260 -180 0 0 0.4 0.4 {}
T {WIRE LOADS} -260 540 0 0 0.4 0.4 {}
T {about 150 fF, 40x the gate load} -380 40 0 0 0.2 0.2 {}
T {hvt, lowers the replica trip} -150 200 0 0 0.2 0.2 {}
T {lvt, trip 100 to 150 mV below stage 1} -150 380 0 0 0.2 0.2 {}
T {about 190 kohm, bias time constant 30 ns} -40 330 0 0 0.2 0.2 {}
T {short L, fast at 0.8 V p-p input; narrow, since it leaks while the gate sits high} -150 -100 0 0 0.2 0.2 {}
T {small gate load behind Cc} -150 80 0 0 0.2 0.2 {}
T {strong p evens rise and fall} 50 -100 0 0 0.2 0.2 {}
T {minimum, light load on n1} 50 80 0 0 0.2 0.2 {}
T {minimum, light load on n2} 250 -100 0 0 0.2 0.2 {}
T {minimum} 250 80 0 0 0.2 0.2 {}
T {about 13 fF of select input and wire} 450 -100 0 0 0.2 0.2 {}
T {minimum, 2.4x p evens rise and fall} 450 80 0 0 0.2 0.2 {}
T {wire estimate} -200 640 0 0 0.2 0.2 {}
T {wire estimate to tone_select} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 0 0 0 {name=Cc model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=gate}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 240 0 0 {name=MPr
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l3 sig_type=std_logic lab=fb}
C {lab_pin.sym} -220 240 0 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_pin.sym} -180 210 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 240 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 360 0 0 {name=MNr
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l7 sig_type=std_logic lab=fb}
C {lab_pin.sym} -220 360 0 0 {name=l8 sig_type=std_logic lab=gate}
C {lab_pin.sym} -180 390 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 360 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -60 300 0 0 {name=Rb W=0.35 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -60 270 0 0 {name=l11 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} -60 330 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} -80 300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -60 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} -220 -60 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} -180 -90 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} -220 60 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} -180 90 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP2
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 -60 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -90 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 60 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l30 sig_type=std_logic lab=n3}
C {lab_pin.sym} 180 -60 0 0 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 -90 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l34 sig_type=std_logic lab=n3}
C {lab_pin.sym} 180 60 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 90 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP4
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l38 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -60 0 0 {name=l39 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 -90 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 60 0 0 {name=l43 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 90 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} -200 600 0 0 {name=Cw_gate m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 570 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} -200 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {capa.sym} -80 600 0 0 {name=Cw_fb m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -80 570 0 0 {name=l48 sig_type=std_logic lab=fb}
C {lab_pin.sym} -80 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 40 600 0 0 {name=Cw_n1 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 40 570 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 40 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 160 600 0 0 {name=Cw_n2 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 160 570 0 0 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 160 630 0 0 {name=l53 sig_type=std_logic lab=vss}
C {capa.sym} 280 600 0 0 {name=Cw_n3 m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 280 570 0 0 {name=l54 sig_type=std_logic lab=n3}
C {lab_pin.sym} 280 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {capa.sym} 400 600 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 570 0 0 {name=l56 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {ipin.sym} -600 60 0 0 {name=p5 lab=en}
T {STANDBY} 640 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MPe
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 680 -60 0 0 {name=l60 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -90 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -30 0 1 {name=l62 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 -60 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {minimum, en is static} 740 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MNe
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 30 0 1 {name=l65 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 90 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l67 sig_type=std_logic lab=vss}
T {minimum, en is static} 740 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=MNoff
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 680 240 0 0 {name=l68 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 210 0 1 {name=l69 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 240 0 1 {name=l71 sig_type=std_logic lab=vss}
T {about 1 kohm, holds the gate under 0.4 V against the carrier through Cc} 740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 420 0 0 {name=MNpass
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 680 420 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 390 0 1 {name=l73 sig_type=std_logic lab=fb}
C {lab_pin.sym} 720 450 0 1 {name=l74 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} 720 420 0 1 {name=l75 sig_type=std_logic lab=vss}
T {transmission gate, since an nfet alone clips the rail-to-rail swing on fb and pulls the bias down. Open in standby, so fb drives no current into the held gate} 740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 420 0 0 {name=MPpass
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 880 420 0 0 {name=l78 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 920 390 0 1 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 920 450 0 1 {name=l80 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} 920 420 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {capa.sym} 520 600 0 0 {name=Cw_en_b m=1 value=0.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 570 0 0 {name=l76 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 520 630 0 0 {name=l77 sig_type=std_logic lab=vss}
