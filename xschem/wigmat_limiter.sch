v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wigmat_limiter: three-stage AC-coupled differential limiter} -600 -760 0 0 0.4 0.4 {}
T {Ports} -600 -680 0 0 0.3 0.3 {}
C {iopin.sym} -600 -620 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=INB}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=OUT}
C {iopin.sym} -600 -500 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -600 -460 0 0 {name=p5 lab=VCM}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 -340 0 0 {name=p8 lab=VSS}
T {Input coupling} -400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -200 0 0 {name=C1 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -300 -170 0 1 {name=l2 lab=G1P}
T {206 fF, about 15 fF seen at IN} -275 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C2 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l3 lab=INB}
C {lab_pin.sym} -300 30 0 1 {name=l4 lab=G1N}
T {same network as IN} -275 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 200 0 0 {name=R1 W=0.35 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 170 0 1 {name=l9 lab=G1P}
C {lab_pin.sym} -300 230 0 1 {name=l10 lab=VCM}
C {lab_pin.sym} -320 200 0 0 {name=l11 lab=VSS}
T {30 kohm, corner near 26 MHz} -275 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 400 0 0 {name=R2 W=0.35 L=30.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 370 0 1 {name=l12 lab=G1N}
C {lab_pin.sym} -300 430 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} -320 400 0 0 {name=l14 lab=VSS}
T {Stage 1} -50 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R3 W=1.41 L=16.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 200 -370 0 1 {name=l16 lab=D1N}
C {lab_pin.sym} 180 -400 0 0 {name=l17 lab=VSS}
T {4.0 kohm load, gain against bandwidth} 225 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=R4 W=1.41 L=16.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 500 -370 0 1 {name=l19 lab=D1P}
C {lab_pin.sym} 480 -400 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M1
W=10
L=0.18
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l21 lab=D1N}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=G1P}
C {lab_pin.sym} 220 -70 0 1 {name=l23 lab=TAIL1}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=VSS}
T {lvt pair, 157 uA a side, L 0.18 keeps ro at ff_hot} 245 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=M2
W=10
L=0.18
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l25 lab=D1P}
C {lab_pin.sym} 480 -100 0 0 {name=l26 lab=G1N}
C {lab_pin.sym} 520 -70 0 1 {name=l27 lab=TAIL1}
C {lab_pin.sym} 520 -100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 200 0 0 {name=M5
W=69.0
L=0.5
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 370 170 0 1 {name=l37 lab=TAIL1}
C {lab_pin.sym} 330 200 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 370 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 370 200 0 1 {name=l40 lab=VSS}
T {tail, 13.8 times IBIAS} 395 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 100 0 0 {name=C3 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 70 0 1 {name=l45 lab=D1P}
C {lab_pin.sym} 850 130 0 1 {name=l46 lab=G2P}
T {206 fF against about 20 fF of gate} 875 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 100 0 0 {name=C4 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 70 0 1 {name=l47 lab=D1N}
C {lab_pin.sym} 950 130 0 1 {name=l48 lab=G2N}
C {sky130_fd_pr/res_high_po.sym} 850 400 0 0 {name=R5 W=0.35 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 370 0 1 {name=l53 lab=G2P}
C {lab_pin.sym} 850 430 0 1 {name=l54 lab=VCM}
C {lab_pin.sym} 830 400 0 0 {name=l55 lab=VSS}
T {15.5 kohm, corner near 50 MHz} 875 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 950 400 0 0 {name=R6 W=0.35 L=14.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 370 0 1 {name=l56 lab=G2N}
C {lab_pin.sym} 950 430 0 1 {name=l57 lab=VCM}
C {lab_pin.sym} 930 400 0 0 {name=l58 lab=VSS}
T {Stage 2} 950 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R7 W=1.41 L=15.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -430 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1200 -370 0 1 {name=l60 lab=D2N}
C {lab_pin.sym} 1180 -400 0 0 {name=l61 lab=VSS}
T {3.9 kohm load, gain against bandwidth} 1225 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -400 0 0 {name=R8 W=1.41 L=15.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -430 0 1 {name=l62 lab=VDDA}
C {lab_pin.sym} 1500 -370 0 1 {name=l63 lab=D2P}
C {lab_pin.sym} 1480 -400 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=M6
W=12
L=0.18
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -130 0 1 {name=l65 lab=D2N}
C {lab_pin.sym} 1180 -100 0 0 {name=l66 lab=G2P}
C {lab_pin.sym} 1220 -70 0 1 {name=l67 lab=TAIL2}
C {lab_pin.sym} 1220 -100 0 1 {name=l68 lab=VSS}
T {lvt pair, 170 uA a side, L 0.18 for gain at ff_hot} 1245 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M7
W=12
L=0.18
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -130 0 1 {name=l69 lab=D2P}
C {lab_pin.sym} 1480 -100 0 0 {name=l70 lab=G2N}
C {lab_pin.sym} 1520 -70 0 1 {name=l71 lab=TAIL2}
C {lab_pin.sym} 1520 -100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=M10
W=73.0
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1370 170 0 1 {name=l81 lab=TAIL2}
C {lab_pin.sym} 1330 200 0 0 {name=l82 lab=IBIAS}
C {lab_pin.sym} 1370 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1370 200 0 1 {name=l84 lab=VSS}
T {tail, 14.6 times IBIAS} 1395 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 100 0 0 {name=C5 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1850 70 0 1 {name=l89 lab=D2P}
C {lab_pin.sym} 1850 130 0 1 {name=l90 lab=G3P}
T {206 fF against about 20 fF of gate} 1875 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 100 0 0 {name=C6 model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 70 0 1 {name=l91 lab=D2N}
C {lab_pin.sym} 1950 130 0 1 {name=l92 lab=G3N}
C {sky130_fd_pr/res_high_po.sym} 1850 400 0 0 {name=R9 W=0.35 L=12.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 370 0 1 {name=l97 lab=G3P}
C {lab_pin.sym} 1850 430 0 1 {name=l98 lab=VCM}
C {lab_pin.sym} 1830 400 0 0 {name=l99 lab=VSS}
T {13.3 kohm, corner near 58 MHz} 1875 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1950 400 0 0 {name=R10 W=0.35 L=12.71 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1950 370 0 1 {name=l100 lab=G3N}
C {lab_pin.sym} 1950 430 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 1930 400 0 0 {name=l102 lab=VSS}
T {Stage 3} 1950 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -400 0 0 {name=R11 W=1.41 L=4.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -430 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 2200 -370 0 1 {name=l104 lab=D3N}
C {lab_pin.sym} 2180 -400 0 0 {name=l105 lab=VSS}
T {1.3 kohm, keeps the swing at the lower tail current} 2225 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -400 0 0 {name=R12 W=1.41 L=4.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -430 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 2500 -370 0 1 {name=l107 lab=D3P}
C {lab_pin.sym} 2480 -400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -100 0 0 {name=M11
W=16
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -130 0 1 {name=l109 lab=D3N}
C {lab_pin.sym} 2180 -100 0 0 {name=l110 lab=G3P}
C {lab_pin.sym} 2220 -70 0 1 {name=l111 lab=TAIL3}
C {lab_pin.sym} 2220 -100 0 1 {name=l112 lab=VSS}
T {lvt pair, 440 uA a side} 2245 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -100 0 0 {name=M12
W=16
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2520 -130 0 1 {name=l113 lab=D3P}
C {lab_pin.sym} 2480 -100 0 0 {name=l114 lab=G3N}
C {lab_pin.sym} 2520 -70 0 1 {name=l115 lab=TAIL3}
C {lab_pin.sym} 2520 -100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 200 0 0 {name=M15
W=194.0
L=0.5
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2370 170 0 1 {name=l125 lab=TAIL3}
C {lab_pin.sym} 2330 200 0 0 {name=l126 lab=IBIAS}
C {lab_pin.sym} 2370 230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2370 200 0 1 {name=l128 lab=VSS}
T {tail, 38.8 times IBIAS, drives the followers alone} 2395 215 0 0 0.2 0.2 {}
T {Bias} -400 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 700 0 0 {name=M16
W=5.0
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -280 670 0 1 {name=l133 lab=IBIAS}
C {lab_pin.sym} -320 700 0 0 {name=l134 lab=IBIAS}
C {lab_pin.sym} -280 730 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} -280 700 0 1 {name=l136 lab=VSS}
T {mirror unit, 25 uA} -255 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C7 model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l137 lab=IBIAS}
C {lab_pin.sym} 0 730 0 1 {name=l138 lab=VSS}
T {holds the tail gates against 2f kick} 25 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C8 model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l139 lab=VCM}
C {lab_pin.sym} 300 730 0 1 {name=l140 lab=VSS}
T {VCM filter with the bias cell's 5 kohm} 325 715 0 0 0.2 0.2 {}
T {Output followers} 2950 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M17
W=24.0
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l200 lab=VDDA}
C {lab_pin.sym} 2980 200 0 0 {name=l201 lab=D3P}
C {lab_pin.sym} 3020 230 0 1 {name=l202 lab=OUT}
C {lab_pin.sym} 3020 200 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 200 0 0 {name=M18
W=24.0
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 170 0 1 {name=l204 lab=VDDA}
C {lab_pin.sym} 3280 200 0 0 {name=l205 lab=D3N}
C {lab_pin.sym} 3320 230 0 1 {name=l206 lab=OUTB}
C {lab_pin.sym} 3320 200 0 1 {name=l207 lab=VSS}
T {lvt follower, 24 um for gain against its body effect} 3045 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 500 0 0 {name=R13 W=0.69 L=8.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 470 0 1 {name=l208 lab=OUT}
C {lab_pin.sym} 3000 530 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 2980 500 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 500 0 0 {name=R14 W=0.69 L=8.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 470 0 1 {name=l211 lab=OUTB}
C {lab_pin.sym} 3300 530 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 3280 500 0 0 {name=l213 lab=VSS}
T {4.3 kohm to VSS, sets the follower current} 3025 515 0 0 0.2 0.2 {}
