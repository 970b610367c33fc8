v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
T {SUPPLY DECOUPLING} -200 -200 0 0 0.3 0.3 {}
T {With the two 1 nH bond wires the decap resonates at about 640 MHz, between the tones and their
second harmonics. Rdamp sets the loop's Q near 1, so neither band sees a peak.} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=Rdamp L=0.6 model=res_high_po_5p73 spiceprefix=X mult=12}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {12 in parallel, about 8.9 ohm, close to sqrt(2 nH / 31 pF) for Q near 1;
about 107 ohm each, mostly the heads; L = 0.5 um leaves a DRC sliver (P+ poly.1a)} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mcap L=2 W=640 nf=32 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 150 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
T {about 31 pF in inversion, three rows of 32 fingers of 20 x 2 um; L = 2 um keeps the channel's
own resistance, which the kit's model leaves out, under a tenth of Rdamp} 40 140 0 0 0.2 0.2 {}
