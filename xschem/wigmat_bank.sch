v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=BANK_A}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=BANK_B}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=B0}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=B1}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=B2}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=B3}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=VDDD}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -500 0 0 {name=RT W=0.35 L=32.76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -530 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} -400 -470 0 1 {name=l4 lab=VSD}
C {lab_pin.sym} -420 -500 0 0 {name=l5 lab=VSS}
T {switch source/drain level, 35 uA to stay put under a step's channel charge} -375 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -380 0 0 {name=RM W=0.35 L=17.31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -410 0 1 {name=l6 lab=VSD}
C {lab_pin.sym} -400 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -420 -380 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -260 0 0 {name=RB W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -290 0 1 {name=l9 lab=VPW}
C {lab_pin.sym} -400 -230 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -420 -260 0 0 {name=l11 lab=VSS}
T {p-well level} -375 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -500 0 0 {name=CD1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 -530 0 1 {name=l12 lab=VSD}
C {lab_pin.sym} -250 -470 0 1 {name=l13 lab=VSS}
T {bias decoupling} -225 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -380 0 0 {name=CD2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 -410 0 1 {name=l14 lab=VPW}
C {lab_pin.sym} -250 -350 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -140 0 0 {name=CD3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 -170 0 1 {name=l16 lab=VDDD}
C {lab_pin.sym} -250 -110 0 1 {name=l17 lab=VDM}
T {supply decoupling} -225 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -140 0 0 {name=CD4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -170 0 1 {name=l18 lab=VDDD}
C {lab_pin.sym} -100 -110 0 1 {name=l19 lab=VDM}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=MDM
W=100
L=0.15
nf=20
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
C {lab_pin.sym} -380 -130 0 1 {name=l20 lab=VDM}
C {lab_pin.sym} -380 -70 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -420 -100 0 0 {name=l22 lab=VDDD}
C {lab_pin.sym} -380 -100 0 1 {name=l23 lab=VSS}
T {damps bond wires and decoupling} -355 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CA0 model=cap_mim_m3_1 W=12.23 L=12.23 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l24 lab=BANK_A}
C {lab_pin.sym} 0 -270 0 1 {name=l25 lab=NA0}
T {branch 0 series MIM} 25 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CB0 model=cap_mim_m3_1 W=12.23 L=12.23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l26 lab=NB0}
C {lab_pin.sym} 1500 -270 0 1 {name=l27 lab=BANK_B}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MA0
W=100
L=0.15
nf=20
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
C {lab_pin.sym} 120 -30 0 1 {name=l28 lab=NA0}
C {lab_pin.sym} 120 30 0 1 {name=l29 lab=NM0}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=GA0}
C {lab_pin.sym} 120 0 0 1 {name=l31 lab=PA0}
T {30 ohm on at Vgs 1.1 V} 145 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RGA0 W=0.35 L=78.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l32 lab=GD0}
C {lab_pin.sym} 0 230 0 1 {name=l33 lab=GA0}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=VSS}
T {gate bootstrap} 25 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RPA0 W=0.35 L=879.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l35 lab=VPW}
C {lab_pin.sym} 200 230 0 1 {name=l36 lab=PA0}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=VSS}
T {p-well bootstrap} 225 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RNA0 W=0.35 L=879.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l38 lab=VDDD}
C {lab_pin.sym} 300 230 0 1 {name=l39 lab=DA0}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=VSS}
T {deep n-well bootstrap} 325 215 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=CWA0
value=28.2f}
C {lab_pin.sym} 400 230 0 1 {name=l41 lab=PA0}
C {lab_pin.sym} 400 170 0 1 {name=l42 lab=DA0}
T {p-well to deep n-well junction estimate} 425 215 0 0 0.2 0.2 {}
C {capa.sym} 500 200 0 0 {name=CSA0
value=32.2f}
C {lab_pin.sym} 500 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 500 170 0 1 {name=l44 lab=DA0}
T {deep n-well to substrate junction estimate} 525 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB0
W=100
L=0.15
nf=20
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
C {lab_pin.sym} 820 -30 0 1 {name=l45 lab=NM0}
C {lab_pin.sym} 820 30 0 1 {name=l46 lab=NB0}
C {lab_pin.sym} 780 0 0 0 {name=l47 lab=GB0}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=PB0}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=RGB0 W=0.35 L=78.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 1 {name=l49 lab=GD0}
C {lab_pin.sym} 700 230 0 1 {name=l50 lab=GB0}
C {lab_pin.sym} 680 200 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RPB0 W=0.35 L=879.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 1 {name=l52 lab=VPW}
C {lab_pin.sym} 900 230 0 1 {name=l53 lab=PB0}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RNB0 W=0.35 L=879.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l55 lab=VDDD}
C {lab_pin.sym} 1000 230 0 1 {name=l56 lab=DB0}
C {lab_pin.sym} 980 200 0 0 {name=l57 lab=VSS}
C {capa.sym} 1100 200 0 0 {name=CWB0
value=28.2f}
C {lab_pin.sym} 1100 230 0 1 {name=l58 lab=PB0}
C {lab_pin.sym} 1100 170 0 1 {name=l59 lab=DB0}
C {capa.sym} 1200 200 0 0 {name=CSB0
value=32.2f}
C {lab_pin.sym} 1200 230 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1200 170 0 1 {name=l61 lab=DB0}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=RS00 W=0.35 L=610.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 420 0 1 {name=l62 lab=VSD}
C {lab_pin.sym} 200 480 0 1 {name=l63 lab=NA0}
C {lab_pin.sym} 180 450 0 0 {name=l64 lab=VSS}
T {source/drain level} 225 465 0 0 0.2 0.2 {}
C {capa.sym} 300 450 0 0 {name=CW00
m=1
value=3.33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 420 0 1 {name=l65 lab=NA0}
C {lab_pin.sym} 300 480 0 1 {name=l66 lab=VSS}
T {wire estimate} 325 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RS01 W=0.35 L=610.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 420 0 1 {name=l67 lab=VSD}
C {lab_pin.sym} 600 480 0 1 {name=l68 lab=NM0}
C {lab_pin.sym} 580 450 0 0 {name=l69 lab=VSS}
C {capa.sym} 700 450 0 0 {name=CW01
m=1
value=3.33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 700 420 0 1 {name=l70 lab=NM0}
C {lab_pin.sym} 700 480 0 1 {name=l71 lab=VSS}
T {wire estimate} 725 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=RS02 W=0.35 L=610.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 420 0 1 {name=l72 lab=VSD}
C {lab_pin.sym} 1000 480 0 1 {name=l73 lab=NB0}
C {lab_pin.sym} 980 450 0 0 {name=l74 lab=VSS}
C {capa.sym} 1100 450 0 0 {name=CW02
m=1
value=3.33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1100 420 0 1 {name=l75 lab=NB0}
C {lab_pin.sym} 1100 480 0 1 {name=l76 lab=VSS}
T {wire estimate} 1125 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=MDP0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 710 0 1 {name=l77 lab=VDDD}
C {lab_pin.sym} 120 770 0 1 {name=l78 lab=GN0}
C {lab_pin.sym} 80 740 0 0 {name=l79 lab=B0}
C {lab_pin.sym} 120 740 0 1 {name=l80 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MDN0
W=0.5
L=0.15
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
C {lab_pin.sym} 120 830 0 1 {name=l81 lab=GN0}
C {lab_pin.sym} 120 890 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 80 860 0 0 {name=l83 lab=B0}
C {lab_pin.sym} 120 860 0 1 {name=l84 lab=VSS}
T {input stage} 145 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=MEP0
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 710 0 1 {name=l85 lab=VDDD}
C {lab_pin.sym} 420 770 0 1 {name=l86 lab=GD0}
C {lab_pin.sym} 380 740 0 0 {name=l87 lab=GN0}
C {lab_pin.sym} 420 740 0 1 {name=l88 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=MEN0
W=1
L=0.15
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
C {lab_pin.sym} 420 830 0 1 {name=l89 lab=GD0}
C {lab_pin.sym} 420 890 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 380 860 0 0 {name=l91 lab=GN0}
C {lab_pin.sym} 420 860 0 1 {name=l92 lab=VSS}
T {drives gate resistors} 445 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=CA1 model=cap_mim_m3_1 W=17.05 L=17.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l93 lab=BANK_A}
C {lab_pin.sym} 2000 -270 0 1 {name=l94 lab=NA1}
T {branch 1 series MIM} 2025 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -300 0 0 {name=CB1 model=cap_mim_m3_1 W=17.05 L=17.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -330 0 1 {name=l95 lab=NB1}
C {lab_pin.sym} 3500 -270 0 1 {name=l96 lab=BANK_B}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MA1
W=200
L=0.15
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
C {lab_pin.sym} 2120 -30 0 1 {name=l97 lab=NA1}
C {lab_pin.sym} 2120 30 0 1 {name=l98 lab=NM1}
C {lab_pin.sym} 2080 0 0 0 {name=l99 lab=GA1}
C {lab_pin.sym} 2120 0 0 1 {name=l100 lab=PA1}
T {15 ohm on at Vgs 1.1 V} 2145 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RGA1 W=0.35 L=36.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l101 lab=GD1}
C {lab_pin.sym} 2000 230 0 1 {name=l102 lab=GA1}
C {lab_pin.sym} 1980 200 0 0 {name=l103 lab=VSS}
T {gate bootstrap} 2025 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=RPA1 W=0.35 L=438.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 1 {name=l104 lab=VPW}
C {lab_pin.sym} 2200 230 0 1 {name=l105 lab=PA1}
C {lab_pin.sym} 2180 200 0 0 {name=l106 lab=VSS}
T {p-well bootstrap} 2225 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 200 0 0 {name=RNA1 W=0.35 L=438.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 170 0 1 {name=l107 lab=VDDD}
C {lab_pin.sym} 2300 230 0 1 {name=l108 lab=DA1}
C {lab_pin.sym} 2280 200 0 0 {name=l109 lab=VSS}
T {deep n-well bootstrap} 2325 215 0 0 0.2 0.2 {}
C {capa.sym} 2400 200 0 0 {name=CWA1
value=50.1f}
C {lab_pin.sym} 2400 230 0 1 {name=l110 lab=PA1}
C {lab_pin.sym} 2400 170 0 1 {name=l111 lab=DA1}
T {p-well to deep n-well junction estimate} 2425 215 0 0 0.2 0.2 {}
C {capa.sym} 2500 200 0 0 {name=CSA1
value=49.2f}
C {lab_pin.sym} 2500 230 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2500 170 0 1 {name=l113 lab=DA1}
T {deep n-well to substrate junction estimate} 2525 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MB1
W=200
L=0.15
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
C {lab_pin.sym} 2820 -30 0 1 {name=l114 lab=NM1}
C {lab_pin.sym} 2820 30 0 1 {name=l115 lab=NB1}
C {lab_pin.sym} 2780 0 0 0 {name=l116 lab=GB1}
C {lab_pin.sym} 2820 0 0 1 {name=l117 lab=PB1}
C {sky130_fd_pr/res_high_po.sym} 2700 200 0 0 {name=RGB1 W=0.35 L=36.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 170 0 1 {name=l118 lab=GD1}
C {lab_pin.sym} 2700 230 0 1 {name=l119 lab=GB1}
C {lab_pin.sym} 2680 200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2900 200 0 0 {name=RPB1 W=0.35 L=438.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 170 0 1 {name=l121 lab=VPW}
C {lab_pin.sym} 2900 230 0 1 {name=l122 lab=PB1}
C {lab_pin.sym} 2880 200 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RNB1 W=0.35 L=438.03 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l124 lab=VDDD}
C {lab_pin.sym} 3000 230 0 1 {name=l125 lab=DB1}
C {lab_pin.sym} 2980 200 0 0 {name=l126 lab=VSS}
C {capa.sym} 3100 200 0 0 {name=CWB1
value=50.1f}
C {lab_pin.sym} 3100 230 0 1 {name=l127 lab=PB1}
C {lab_pin.sym} 3100 170 0 1 {name=l128 lab=DB1}
C {capa.sym} 3200 200 0 0 {name=CSB1
value=49.2f}
C {lab_pin.sym} 3200 230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 3200 170 0 1 {name=l130 lab=DB1}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=RS10 W=0.35 L=297.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 420 0 1 {name=l131 lab=VSD}
C {lab_pin.sym} 2200 480 0 1 {name=l132 lab=NA1}
C {lab_pin.sym} 2180 450 0 0 {name=l133 lab=VSS}
T {source/drain level} 2225 465 0 0 0.2 0.2 {}
C {capa.sym} 2300 450 0 0 {name=CW10
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2300 420 0 1 {name=l134 lab=NA1}
C {lab_pin.sym} 2300 480 0 1 {name=l135 lab=VSS}
T {wire estimate} 2325 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 450 0 0 {name=RS11 W=0.35 L=297.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 420 0 1 {name=l136 lab=VSD}
C {lab_pin.sym} 2600 480 0 1 {name=l137 lab=NM1}
C {lab_pin.sym} 2580 450 0 0 {name=l138 lab=VSS}
C {capa.sym} 2700 450 0 0 {name=CW11
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2700 420 0 1 {name=l139 lab=NM1}
C {lab_pin.sym} 2700 480 0 1 {name=l140 lab=VSS}
T {wire estimate} 2725 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 450 0 0 {name=RS12 W=0.35 L=297.88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 420 0 1 {name=l141 lab=VSD}
C {lab_pin.sym} 3000 480 0 1 {name=l142 lab=NB1}
C {lab_pin.sym} 2980 450 0 0 {name=l143 lab=VSS}
C {capa.sym} 3100 450 0 0 {name=CW12
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3100 420 0 1 {name=l144 lab=NB1}
C {lab_pin.sym} 3100 480 0 1 {name=l145 lab=VSS}
T {wire estimate} 3125 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 740 0 0 {name=MDP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 710 0 1 {name=l146 lab=VDDD}
C {lab_pin.sym} 2120 770 0 1 {name=l147 lab=GN1}
C {lab_pin.sym} 2080 740 0 0 {name=l148 lab=B1}
C {lab_pin.sym} 2120 740 0 1 {name=l149 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 860 0 0 {name=MDN1
W=0.5
L=0.15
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
C {lab_pin.sym} 2120 830 0 1 {name=l150 lab=GN1}
C {lab_pin.sym} 2120 890 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2080 860 0 0 {name=l152 lab=B1}
C {lab_pin.sym} 2120 860 0 1 {name=l153 lab=VSS}
T {input stage} 2145 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 740 0 0 {name=MEP1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 710 0 1 {name=l154 lab=VDDD}
C {lab_pin.sym} 2420 770 0 1 {name=l155 lab=GD1}
C {lab_pin.sym} 2380 740 0 0 {name=l156 lab=GN1}
C {lab_pin.sym} 2420 740 0 1 {name=l157 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 860 0 0 {name=MEN1
W=1
L=0.15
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
C {lab_pin.sym} 2420 830 0 1 {name=l158 lab=GD1}
C {lab_pin.sym} 2420 890 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2380 860 0 0 {name=l160 lab=GN1}
C {lab_pin.sym} 2420 860 0 1 {name=l161 lab=VSS}
T {drives gate resistors} 2445 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -300 0 0 {name=CA2 model=cap_mim_m3_1 W=24.06 L=24.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -330 0 1 {name=l162 lab=BANK_A}
C {lab_pin.sym} 4000 -270 0 1 {name=l163 lab=NA2}
T {branch 2 series MIM} 4025 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 -300 0 0 {name=CB2 model=cap_mim_m3_1 W=24.06 L=24.06 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 -330 0 1 {name=l164 lab=NB2}
C {lab_pin.sym} 5500 -270 0 1 {name=l165 lab=BANK_B}
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 0 {name=MA2
W=400
L=0.15
nf=80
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
C {lab_pin.sym} 4120 -30 0 1 {name=l166 lab=NA2}
C {lab_pin.sym} 4120 30 0 1 {name=l167 lab=NM2}
C {lab_pin.sym} 4080 0 0 0 {name=l168 lab=GA2}
C {lab_pin.sym} 4120 0 0 1 {name=l169 lab=PA2}
T {7.5 ohm on at Vgs 1.1 V} 4145 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 200 0 0 {name=RGA2 W=0.35 L=14.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 170 0 1 {name=l170 lab=GD2}
C {lab_pin.sym} 4000 230 0 1 {name=l171 lab=GA2}
C {lab_pin.sym} 3980 200 0 0 {name=l172 lab=VSS}
T {gate bootstrap} 4025 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 200 0 0 {name=RPA2 W=0.35 L=217.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 170 0 1 {name=l173 lab=VPW}
C {lab_pin.sym} 4200 230 0 1 {name=l174 lab=PA2}
C {lab_pin.sym} 4180 200 0 0 {name=l175 lab=VSS}
T {p-well bootstrap} 4225 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4300 200 0 0 {name=RNA2 W=0.35 L=217.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4300 170 0 1 {name=l176 lab=VDDD}
C {lab_pin.sym} 4300 230 0 1 {name=l177 lab=DA2}
C {lab_pin.sym} 4280 200 0 0 {name=l178 lab=VSS}
T {deep n-well bootstrap} 4325 215 0 0 0.2 0.2 {}
C {capa.sym} 4400 200 0 0 {name=CWA2
value=93.9f}
C {lab_pin.sym} 4400 230 0 1 {name=l179 lab=PA2}
C {lab_pin.sym} 4400 170 0 1 {name=l180 lab=DA2}
T {p-well to deep n-well junction estimate} 4425 215 0 0 0.2 0.2 {}
C {capa.sym} 4500 200 0 0 {name=CSA2
value=83.1f}
C {lab_pin.sym} 4500 230 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 4500 170 0 1 {name=l182 lab=DA2}
T {deep n-well to substrate junction estimate} 4525 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=MB2
W=400
L=0.15
nf=80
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
C {lab_pin.sym} 4820 -30 0 1 {name=l183 lab=NM2}
C {lab_pin.sym} 4820 30 0 1 {name=l184 lab=NB2}
C {lab_pin.sym} 4780 0 0 0 {name=l185 lab=GB2}
C {lab_pin.sym} 4820 0 0 1 {name=l186 lab=PB2}
C {sky130_fd_pr/res_high_po.sym} 4700 200 0 0 {name=RGB2 W=0.35 L=14.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4700 170 0 1 {name=l187 lab=GD2}
C {lab_pin.sym} 4700 230 0 1 {name=l188 lab=GB2}
C {lab_pin.sym} 4680 200 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4900 200 0 0 {name=RPB2 W=0.35 L=217.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4900 170 0 1 {name=l190 lab=VPW}
C {lab_pin.sym} 4900 230 0 1 {name=l191 lab=PB2}
C {lab_pin.sym} 4880 200 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 5000 200 0 0 {name=RNB2 W=0.35 L=217.21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 170 0 1 {name=l193 lab=VDDD}
C {lab_pin.sym} 5000 230 0 1 {name=l194 lab=DB2}
C {lab_pin.sym} 4980 200 0 0 {name=l195 lab=VSS}
C {capa.sym} 5100 200 0 0 {name=CWB2
value=93.9f}
C {lab_pin.sym} 5100 230 0 1 {name=l196 lab=PB2}
C {lab_pin.sym} 5100 170 0 1 {name=l197 lab=DB2}
C {capa.sym} 5200 200 0 0 {name=CSB2
value=83.1f}
C {lab_pin.sym} 5200 230 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 5200 170 0 1 {name=l199 lab=DB2}
C {sky130_fd_pr/res_high_po.sym} 4200 450 0 0 {name=RS20 W=0.35 L=141.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 420 0 1 {name=l200 lab=VSD}
C {lab_pin.sym} 4200 480 0 1 {name=l201 lab=NA2}
C {lab_pin.sym} 4180 450 0 0 {name=l202 lab=VSS}
T {source/drain level} 4225 465 0 0 0.2 0.2 {}
C {capa.sym} 4300 450 0 0 {name=CW20
m=1
value=8.33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4300 420 0 1 {name=l203 lab=NA2}
C {lab_pin.sym} 4300 480 0 1 {name=l204 lab=VSS}
T {wire estimate} 4325 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 450 0 0 {name=RS21 W=0.35 L=141.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 420 0 1 {name=l205 lab=VSD}
C {lab_pin.sym} 4600 480 0 1 {name=l206 lab=NM2}
C {lab_pin.sym} 4580 450 0 0 {name=l207 lab=VSS}
C {capa.sym} 4700 450 0 0 {name=CW21
m=1
value=8.33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4700 420 0 1 {name=l208 lab=NM2}
C {lab_pin.sym} 4700 480 0 1 {name=l209 lab=VSS}
T {wire estimate} 4725 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5000 450 0 0 {name=RS22 W=0.35 L=141.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 420 0 1 {name=l210 lab=VSD}
C {lab_pin.sym} 5000 480 0 1 {name=l211 lab=NB2}
C {lab_pin.sym} 4980 450 0 0 {name=l212 lab=VSS}
C {capa.sym} 5100 450 0 0 {name=CW22
m=1
value=8.33f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5100 420 0 1 {name=l213 lab=NB2}
C {lab_pin.sym} 5100 480 0 1 {name=l214 lab=VSS}
T {wire estimate} 5125 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 740 0 0 {name=MDP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4120 710 0 1 {name=l215 lab=VDDD}
C {lab_pin.sym} 4120 770 0 1 {name=l216 lab=GN2}
C {lab_pin.sym} 4080 740 0 0 {name=l217 lab=B2}
C {lab_pin.sym} 4120 740 0 1 {name=l218 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 860 0 0 {name=MDN2
W=0.5
L=0.15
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
C {lab_pin.sym} 4120 830 0 1 {name=l219 lab=GN2}
C {lab_pin.sym} 4120 890 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 4080 860 0 0 {name=l221 lab=B2}
C {lab_pin.sym} 4120 860 0 1 {name=l222 lab=VSS}
T {input stage} 4145 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 740 0 0 {name=MEP2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 710 0 1 {name=l223 lab=VDDD}
C {lab_pin.sym} 4420 770 0 1 {name=l224 lab=GD2}
C {lab_pin.sym} 4380 740 0 0 {name=l225 lab=GN2}
C {lab_pin.sym} 4420 740 0 1 {name=l226 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 860 0 0 {name=MEN2
W=1
L=0.15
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
C {lab_pin.sym} 4420 830 0 1 {name=l227 lab=GD2}
C {lab_pin.sym} 4420 890 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 4380 860 0 0 {name=l229 lab=GN2}
C {lab_pin.sym} 4420 860 0 1 {name=l230 lab=VSS}
T {drives gate resistors} 4445 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -300 0 0 {name=CA3 model=cap_mim_m3_1 W=34.02 L=34.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -330 0 1 {name=l231 lab=BANK_A}
C {lab_pin.sym} 6000 -270 0 1 {name=l232 lab=NA3}
T {branch 3 series MIM} 6025 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7500 -300 0 0 {name=CB3 model=cap_mim_m3_1 W=34.02 L=34.02 MF=1 spiceprefix=X}
C {lab_pin.sym} 7500 -330 0 1 {name=l233 lab=NB3}
C {lab_pin.sym} 7500 -270 0 1 {name=l234 lab=BANK_B}
C {sky130_fd_pr/nfet_01v8.sym} 6100 0 0 0 {name=MA3
W=800
L=0.15
nf=160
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
C {lab_pin.sym} 6120 -30 0 1 {name=l235 lab=NA3}
C {lab_pin.sym} 6120 30 0 1 {name=l236 lab=NM3}
C {lab_pin.sym} 6080 0 0 0 {name=l237 lab=GA3}
C {lab_pin.sym} 6120 0 0 1 {name=l238 lab=PA3}
T {3.8 ohm on at Vgs 1.1 V} 6145 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6000 200 0 0 {name=RGA3 W=0.35 L=4.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 170 0 1 {name=l239 lab=GD3}
C {lab_pin.sym} 6000 230 0 1 {name=l240 lab=GA3}
C {lab_pin.sym} 5980 200 0 0 {name=l241 lab=VSS}
T {gate bootstrap, about 7 ns rise} 6025 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6200 200 0 0 {name=RPA3 W=0.35 L=106.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6200 170 0 1 {name=l242 lab=VPW}
C {lab_pin.sym} 6200 230 0 1 {name=l243 lab=PA3}
C {lab_pin.sym} 6180 200 0 0 {name=l244 lab=VSS}
T {p-well bootstrap} 6225 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6300 200 0 0 {name=RNA3 W=0.35 L=106.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6300 170 0 1 {name=l245 lab=VDDD}
C {lab_pin.sym} 6300 230 0 1 {name=l246 lab=DA3}
C {lab_pin.sym} 6280 200 0 0 {name=l247 lab=VSS}
T {deep n-well bootstrap} 6325 215 0 0 0.2 0.2 {}
C {capa.sym} 6400 200 0 0 {name=CWA3
value=181.5f}
C {lab_pin.sym} 6400 230 0 1 {name=l248 lab=PA3}
C {lab_pin.sym} 6400 170 0 1 {name=l249 lab=DA3}
T {p-well to deep n-well junction estimate} 6425 215 0 0 0.2 0.2 {}
C {capa.sym} 6500 200 0 0 {name=CSA3
value=151.1f}
C {lab_pin.sym} 6500 230 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 6500 170 0 1 {name=l251 lab=DA3}
T {deep n-well to substrate junction estimate} 6525 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 0 0 0 {name=MB3
W=800
L=0.15
nf=160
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
C {lab_pin.sym} 6820 -30 0 1 {name=l252 lab=NM3}
C {lab_pin.sym} 6820 30 0 1 {name=l253 lab=NB3}
C {lab_pin.sym} 6780 0 0 0 {name=l254 lab=GB3}
C {lab_pin.sym} 6820 0 0 1 {name=l255 lab=PB3}
C {sky130_fd_pr/res_high_po.sym} 6700 200 0 0 {name=RGB3 W=0.35 L=4.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6700 170 0 1 {name=l256 lab=GD3}
C {lab_pin.sym} 6700 230 0 1 {name=l257 lab=GB3}
C {lab_pin.sym} 6680 200 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6900 200 0 0 {name=RPB3 W=0.35 L=106.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6900 170 0 1 {name=l259 lab=VPW}
C {lab_pin.sym} 6900 230 0 1 {name=l260 lab=PB3}
C {lab_pin.sym} 6880 200 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 7000 200 0 0 {name=RNB3 W=0.35 L=106.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7000 170 0 1 {name=l262 lab=VDDD}
C {lab_pin.sym} 7000 230 0 1 {name=l263 lab=DB3}
C {lab_pin.sym} 6980 200 0 0 {name=l264 lab=VSS}
C {capa.sym} 7100 200 0 0 {name=CWB3
value=181.5f}
C {lab_pin.sym} 7100 230 0 1 {name=l265 lab=PB3}
C {lab_pin.sym} 7100 170 0 1 {name=l266 lab=DB3}
C {capa.sym} 7200 200 0 0 {name=CSB3
value=151.1f}
C {lab_pin.sym} 7200 230 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 7200 170 0 1 {name=l268 lab=DB3}
C {sky130_fd_pr/res_high_po.sym} 6200 450 0 0 {name=RS30 W=0.35 L=63.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6200 420 0 1 {name=l269 lab=VSD}
C {lab_pin.sym} 6200 480 0 1 {name=l270 lab=NA3}
C {lab_pin.sym} 6180 450 0 0 {name=l271 lab=VSS}
T {source/drain level, RF loss against re-bias} 6225 465 0 0 0.2 0.2 {}
C {capa.sym} 6300 450 0 0 {name=CW30
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 6300 420 0 1 {name=l272 lab=NA3}
C {lab_pin.sym} 6300 480 0 1 {name=l273 lab=VSS}
T {wire estimate} 6325 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6600 450 0 0 {name=RS31 W=0.35 L=63.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 420 0 1 {name=l274 lab=VSD}
C {lab_pin.sym} 6600 480 0 1 {name=l275 lab=NM3}
C {lab_pin.sym} 6580 450 0 0 {name=l276 lab=VSS}
C {capa.sym} 6700 450 0 0 {name=CW31
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 6700 420 0 1 {name=l277 lab=NM3}
C {lab_pin.sym} 6700 480 0 1 {name=l278 lab=VSS}
T {wire estimate} 6725 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7000 450 0 0 {name=RS32 W=0.35 L=63.64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7000 420 0 1 {name=l279 lab=VSD}
C {lab_pin.sym} 7000 480 0 1 {name=l280 lab=NB3}
C {lab_pin.sym} 6980 450 0 0 {name=l281 lab=VSS}
C {capa.sym} 7100 450 0 0 {name=CW32
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 7100 420 0 1 {name=l282 lab=NB3}
C {lab_pin.sym} 7100 480 0 1 {name=l283 lab=VSS}
T {wire estimate} 7125 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 740 0 0 {name=MDP3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6120 710 0 1 {name=l284 lab=VDDD}
C {lab_pin.sym} 6120 770 0 1 {name=l285 lab=GN3}
C {lab_pin.sym} 6080 740 0 0 {name=l286 lab=B3}
C {lab_pin.sym} 6120 740 0 1 {name=l287 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 6100 860 0 0 {name=MDN3
W=0.5
L=0.15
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
C {lab_pin.sym} 6120 830 0 1 {name=l288 lab=GN3}
C {lab_pin.sym} 6120 890 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 6080 860 0 0 {name=l290 lab=B3}
C {lab_pin.sym} 6120 860 0 1 {name=l291 lab=VSS}
T {input stage} 6145 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 740 0 0 {name=MEP3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6420 710 0 1 {name=l292 lab=VDDD}
C {lab_pin.sym} 6420 770 0 1 {name=l293 lab=GD3}
C {lab_pin.sym} 6380 740 0 0 {name=l294 lab=GN3}
C {lab_pin.sym} 6420 740 0 1 {name=l295 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 6400 860 0 0 {name=MEN3
W=1
L=0.15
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
C {lab_pin.sym} 6420 830 0 1 {name=l296 lab=GD3}
C {lab_pin.sym} 6420 890 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 6380 860 0 0 {name=l298 lab=GN3}
C {lab_pin.sym} 6420 860 0 1 {name=l299 lab=VSS}
T {drives gate resistors} 6445 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CBA0 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l400 lab=PA0}
C {lab_pin.sym} 0 -570 0 1 {name=l401 lab=NA0}
T {p-well follows its channel, 1 fF per um of switch} 25 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -600 0 0 {name=CBM0 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 1 {name=l402 lab=PA0}
C {lab_pin.sym} 200 -570 0 1 {name=l403 lab=NM0}
T {as CBA0} 225 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=CBN0 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l404 lab=PB0}
C {lab_pin.sym} 400 -570 0 1 {name=l405 lab=NM0}
T {as CBA0} 425 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CBB0 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 1 {name=l406 lab=PB0}
C {lab_pin.sym} 600 -570 0 1 {name=l407 lab=NB0}
T {as CBA0} 625 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -600 0 0 {name=CBA1 model=cap_mim_m3_1 W=10.00 L=10.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -630 0 1 {name=l408 lab=PA1}
C {lab_pin.sym} 2000 -570 0 1 {name=l409 lab=NA1}
T {p-well follows its channel, 1 fF per um of switch} 2025 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -600 0 0 {name=CBM1 model=cap_mim_m3_1 W=10.00 L=10.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -630 0 1 {name=l410 lab=PA1}
C {lab_pin.sym} 2200 -570 0 1 {name=l411 lab=NM1}
T {as CBA1} 2225 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -600 0 0 {name=CBN1 model=cap_mim_m3_1 W=10.00 L=10.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -630 0 1 {name=l412 lab=PB1}
C {lab_pin.sym} 2400 -570 0 1 {name=l413 lab=NM1}
T {as CBA1} 2425 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -600 0 0 {name=CBB1 model=cap_mim_m3_1 W=10.00 L=10.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -630 0 1 {name=l414 lab=PB1}
C {lab_pin.sym} 2600 -570 0 1 {name=l415 lab=NB1}
T {as CBA1} 2625 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -600 0 0 {name=CBA2 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 -630 0 1 {name=l416 lab=PA2}
C {lab_pin.sym} 4000 -570 0 1 {name=l417 lab=NA2}
T {p-well follows its channel, 1 fF per um of switch} 4025 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -600 0 0 {name=CBM2 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -630 0 1 {name=l418 lab=PA2}
C {lab_pin.sym} 4200 -570 0 1 {name=l419 lab=NM2}
T {as CBA2} 4225 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -600 0 0 {name=CBN2 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -630 0 1 {name=l420 lab=PB2}
C {lab_pin.sym} 4400 -570 0 1 {name=l421 lab=NM2}
T {as CBA2} 4425 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -600 0 0 {name=CBB2 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -630 0 1 {name=l422 lab=PB2}
C {lab_pin.sym} 4600 -570 0 1 {name=l423 lab=NB2}
T {as CBA2} 4625 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 -600 0 0 {name=CBA3 model=cap_mim_m3_1 W=20.00 L=20.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 -630 0 1 {name=l424 lab=PA3}
C {lab_pin.sym} 6000 -570 0 1 {name=l425 lab=NA3}
T {p-well follows its channel, 1 fF per um of switch} 6025 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 -600 0 0 {name=CBM3 model=cap_mim_m3_1 W=20.00 L=20.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 -630 0 1 {name=l426 lab=PA3}
C {lab_pin.sym} 6200 -570 0 1 {name=l427 lab=NM3}
T {as CBA3} 6225 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 -600 0 0 {name=CBN3 model=cap_mim_m3_1 W=20.00 L=20.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 6400 -630 0 1 {name=l428 lab=PB3}
C {lab_pin.sym} 6400 -570 0 1 {name=l429 lab=NM3}
T {as CBA3} 6425 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 -600 0 0 {name=CBB3 model=cap_mim_m3_1 W=20.00 L=20.00 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 -630 0 1 {name=l430 lab=PB3}
C {lab_pin.sym} 6600 -570 0 1 {name=l431 lab=NB3}
T {as CBA3} 6625 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CCA0 model=cap_mim_m3_1 W=3.31 L=3.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l500 lab=NA0}
C {lab_pin.sym} 0 1130 0 1 {name=l501 lab=GCA0}
C {sky130_fd_pr/res_high_po.sym} 0 1250 0 0 {name=RCA0 W=0.35 L=916.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 1 {name=l502 lab=GCA0}
C {lab_pin.sym} 0 1280 0 1 {name=l503 lab=GN0}
C {lab_pin.sym} -20 1250 0 0 {name=l504 lab=VSS}
T {cancels the channel charge of a step, 0.7 pF a 800 um pair, 1:2:1} 25 1115 0 0 0.2 0.2 {}
T {20 ns with its capacitor, so little RF loss} 25 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=CCM0 model=cap_mim_m3_1 W=4.68 L=4.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1070 0 1 {name=l505 lab=NM0}
C {lab_pin.sym} 300 1130 0 1 {name=l506 lab=GCM0}
C {sky130_fd_pr/res_high_po.sym} 300 1250 0 0 {name=RCM0 W=0.35 L=457.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1220 0 1 {name=l507 lab=GCM0}
C {lab_pin.sym} 300 1280 0 1 {name=l508 lab=GN0}
C {lab_pin.sym} 280 1250 0 0 {name=l509 lab=VSS}
T {twice CCA0, the middle node takes both devices' share} 325 1115 0 0 0.2 0.2 {}
T {half RCA0} 325 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=CCB0 model=cap_mim_m3_1 W=3.31 L=3.31 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l510 lab=NB0}
C {lab_pin.sym} 600 1130 0 1 {name=l511 lab=GCB0}
C {sky130_fd_pr/res_high_po.sym} 600 1250 0 0 {name=RCB0 W=0.35 L=916.53 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1220 0 1 {name=l512 lab=GCB0}
C {lab_pin.sym} 600 1280 0 1 {name=l513 lab=GN0}
C {lab_pin.sym} 580 1250 0 0 {name=l514 lab=VSS}
T {as CCA0} 625 1115 0 0 0.2 0.2 {}
T {as RCA0} 625 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=CCA1 model=cap_mim_m3_1 W=4.68 L=4.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l515 lab=NA1}
C {lab_pin.sym} 2000 1130 0 1 {name=l516 lab=GCA1}
C {sky130_fd_pr/res_high_po.sym} 2000 1250 0 0 {name=RCA1 W=0.35 L=457.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1220 0 1 {name=l517 lab=GCA1}
C {lab_pin.sym} 2000 1280 0 1 {name=l518 lab=GN1}
C {lab_pin.sym} 1980 1250 0 0 {name=l519 lab=VSS}
T {cancels the channel charge of a step, 0.7 pF a 800 um pair, 1:2:1} 2025 1115 0 0 0.2 0.2 {}
T {20 ns with its capacitor, so little RF loss} 2025 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1100 0 0 {name=CCM1 model=cap_mim_m3_1 W=6.61 L=6.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1070 0 1 {name=l520 lab=NM1}
C {lab_pin.sym} 2300 1130 0 1 {name=l521 lab=GCM1}
C {sky130_fd_pr/res_high_po.sym} 2300 1250 0 0 {name=RCM1 W=0.35 L=228.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1220 0 1 {name=l522 lab=GCM1}
C {lab_pin.sym} 2300 1280 0 1 {name=l523 lab=GN1}
C {lab_pin.sym} 2280 1250 0 0 {name=l524 lab=VSS}
T {twice CCA1, the middle node takes both devices' share} 2325 1115 0 0 0.2 0.2 {}
T {half RCA1} 2325 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1100 0 0 {name=CCB1 model=cap_mim_m3_1 W=4.68 L=4.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1070 0 1 {name=l525 lab=NB1}
C {lab_pin.sym} 2600 1130 0 1 {name=l526 lab=GCB1}
C {sky130_fd_pr/res_high_po.sym} 2600 1250 0 0 {name=RCB1 W=0.35 L=457.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 1220 0 1 {name=l527 lab=GCB1}
C {lab_pin.sym} 2600 1280 0 1 {name=l528 lab=GN1}
C {lab_pin.sym} 2580 1250 0 0 {name=l529 lab=VSS}
T {as CCA1} 2625 1115 0 0 0.2 0.2 {}
T {as RCA1} 2625 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1100 0 0 {name=CCA2 model=cap_mim_m3_1 W=6.61 L=6.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 1070 0 1 {name=l530 lab=NA2}
C {lab_pin.sym} 4000 1130 0 1 {name=l531 lab=GCA2}
C {sky130_fd_pr/res_high_po.sym} 4000 1250 0 0 {name=RCA2 W=0.35 L=228.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 1220 0 1 {name=l532 lab=GCA2}
C {lab_pin.sym} 4000 1280 0 1 {name=l533 lab=GN2}
C {lab_pin.sym} 3980 1250 0 0 {name=l534 lab=VSS}
T {cancels the channel charge of a step, 0.7 pF a 800 um pair, 1:2:1} 4025 1115 0 0 0.2 0.2 {}
T {20 ns with its capacitor, so little RF loss} 4025 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 1100 0 0 {name=CCM2 model=cap_mim_m3_1 W=9.35 L=9.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 4300 1070 0 1 {name=l535 lab=NM2}
C {lab_pin.sym} 4300 1130 0 1 {name=l536 lab=GCM2}
C {sky130_fd_pr/res_high_po.sym} 4300 1250 0 0 {name=RCM2 W=0.35 L=113.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4300 1220 0 1 {name=l537 lab=GCM2}
C {lab_pin.sym} 4300 1280 0 1 {name=l538 lab=GN2}
C {lab_pin.sym} 4280 1250 0 0 {name=l539 lab=VSS}
T {twice CCA2, the middle node takes both devices' share} 4325 1115 0 0 0.2 0.2 {}
T {half RCA2} 4325 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 1100 0 0 {name=CCB2 model=cap_mim_m3_1 W=6.61 L=6.61 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 1070 0 1 {name=l540 lab=NB2}
C {lab_pin.sym} 4600 1130 0 1 {name=l541 lab=GCB2}
C {sky130_fd_pr/res_high_po.sym} 4600 1250 0 0 {name=RCB2 W=0.35 L=228.41 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 1220 0 1 {name=l542 lab=GCB2}
C {lab_pin.sym} 4600 1280 0 1 {name=l543 lab=GN2}
C {lab_pin.sym} 4580 1250 0 0 {name=l544 lab=VSS}
T {as CCA2} 4625 1115 0 0 0.2 0.2 {}
T {as RCA2} 4625 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6000 1100 0 0 {name=CCA3 model=cap_mim_m3_1 W=9.35 L=9.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 6000 1070 0 1 {name=l545 lab=NA3}
C {lab_pin.sym} 6000 1130 0 1 {name=l546 lab=GCA3}
C {sky130_fd_pr/res_high_po.sym} 6000 1250 0 0 {name=RCA3 W=0.35 L=113.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6000 1220 0 1 {name=l547 lab=GCA3}
C {lab_pin.sym} 6000 1280 0 1 {name=l548 lab=GN3}
C {lab_pin.sym} 5980 1250 0 0 {name=l549 lab=VSS}
T {cancels the channel charge of a step, 0.7 pF a 800 um pair, 1:2:1} 6025 1115 0 0 0.2 0.2 {}
T {20 ns with its capacitor, so little RF loss} 6025 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 1100 0 0 {name=CCM3 model=cap_mim_m3_1 W=13.23 L=13.23 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 1070 0 1 {name=l550 lab=NM3}
C {lab_pin.sym} 6300 1130 0 1 {name=l551 lab=GCM3}
C {sky130_fd_pr/res_high_po.sym} 6300 1250 0 0 {name=RCM3 W=0.35 L=56.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6300 1220 0 1 {name=l552 lab=GCM3}
C {lab_pin.sym} 6300 1280 0 1 {name=l553 lab=GN3}
C {lab_pin.sym} 6280 1250 0 0 {name=l554 lab=VSS}
T {twice CCA3, the middle node takes both devices' share} 6325 1115 0 0 0.2 0.2 {}
T {half RCA3} 6325 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 1100 0 0 {name=CCB3 model=cap_mim_m3_1 W=9.35 L=9.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 1070 0 1 {name=l555 lab=NB3}
C {lab_pin.sym} 6600 1130 0 1 {name=l556 lab=GCB3}
C {sky130_fd_pr/res_high_po.sym} 6600 1250 0 0 {name=RCB3 W=0.35 L=113.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6600 1220 0 1 {name=l557 lab=GCB3}
C {lab_pin.sym} 6600 1280 0 1 {name=l558 lab=GN3}
C {lab_pin.sym} 6580 1250 0 0 {name=l559 lab=VSS}
T {as CCA3} 6625 1115 0 0 0.2 0.2 {}
T {as RCA3} 6625 1265 0 0 0.2 0.2 {}
