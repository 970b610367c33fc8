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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Clow W=30 L=24.7 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=plate}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {two columns of five at the generator's widest W; L sets the extracted total, wiring included, near 31 pF} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 300 0 0 0 {name=Chigh W=29.8 L=24.7 MF=10 model=cap_mim_m3_2 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=plate}
T {stacked on Clow, sharing its metal 4 as the bottom plate; 0.2 um narrower,
so that it stays 1.34 um from Clow's metal 4 strip (cap2m.11)} 320 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 150 0 0 {name=Rdamp W=2 L=140.8 model=res_generic_m1 mult=1}
C {lab_pin.sym} 0 120 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 180 0 0 {name=l6 lab=plate}
T {8.9 ohm at tt, close to sqrt(2 nH / 31 pF) for Q near 1; metal 1 the height of the array,
since res_high_po needs 12 in parallel and res_generic_po's contacts sit 2 um beyond its body} 20 140 0 0 0.2 0.2 {}
