v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wigmat_bias: constant-gm reference, start-up, READY and bias voltages} -600 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=IB1}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=IB2}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=IB3}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=VCM}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VBQ}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VBL}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=READY}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=VSS}
T {Reference core} -300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MP1
W=8
L=1
nf=2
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
C {lab_pin.sym} -180 -530 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -180 -470 0 1 {name=l2 lab=nb}
C {lab_pin.sym} -220 -500 0 0 {name=l3 lab=pb}
C {lab_pin.sym} -180 -500 0 1 {name=l4 lab=VDDA}
T {12 uA unit, L 1 um for output resistance} -155 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP2
W=8
L=1
nf=2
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
C {lab_pin.sym} 120 -530 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 120 -470 0 1 {name=l6 lab=pb}
C {lab_pin.sym} 80 -500 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 120 -500 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MN1
W=5
L=1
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
C {lab_pin.sym} -180 -330 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -180 -270 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -220 -300 0 0 {name=l11 lab=nb}
C {lab_pin.sym} -180 -300 0 1 {name=l12 lab=VSS}
T {unit device} -155 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MN2
W=20
L=1
nf=4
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
C {lab_pin.sym} 120 -330 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 120 -270 0 1 {name=l14 lab=rs}
C {lab_pin.sym} 80 -300 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 120 -300 0 1 {name=l16 lab=VSS}
T {four units: gm set by RS} 145 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -150 0 0 {name=RS W=1.41 L=24.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -180 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 100 -120 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 80 -150 0 0 {name=l19 lab=VSS}
T {sets the 12.5 uA unit at tt} 125 -160 0 0 0.2 0.2 {}
T {Start-up} 400 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -500 0 0 {name=MS1
W=0.42
L=20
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
C {lab_pin.sym} 470 -530 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 470 -470 0 1 {name=l21 lab=st}
C {lab_pin.sym} 430 -500 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 470 -500 0 1 {name=l23 lab=VDDA}
T {weak pull-up, under 1 uA} 495 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -300 0 0 {name=MS2
W=2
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
C {lab_pin.sym} 470 -330 0 1 {name=l24 lab=st}
C {lab_pin.sym} 470 -270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 430 -300 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 470 -300 0 1 {name=l27 lab=VSS}
T {releases start-up once nb is up} 495 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MS3
W=1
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
C {lab_pin.sym} 720 -330 0 1 {name=l28 lab=pb}
C {lab_pin.sym} 720 -270 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=st}
C {lab_pin.sym} 720 -300 0 1 {name=l31 lab=VSS}
T {pulls pb down from the zero state} 745 -290 0 0 0.2 0.2 {}
T {Bias outputs} -300 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 50 0 0 {name=MP3
W=16
L=1
nf=4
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
C {lab_pin.sym} -180 20 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} -180 80 0 1 {name=l33 lab=IB1}
C {lab_pin.sym} -220 50 0 0 {name=l34 lab=pb}
C {lab_pin.sym} -180 50 0 1 {name=l35 lab=VDDA}
T {25 uA out} -155 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 50 50 0 0 {name=MP4
W=16
L=1
nf=4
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
C {lab_pin.sym} 70 20 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 70 80 0 1 {name=l37 lab=IB2}
C {lab_pin.sym} 30 50 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 70 50 0 1 {name=l39 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 50 0 0 {name=MP5
W=16
L=1
nf=4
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
C {lab_pin.sym} 320 20 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 320 80 0 1 {name=l41 lab=IB3}
C {lab_pin.sym} 280 50 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 320 50 0 1 {name=l43 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 550 100 0 0 {name=RCT W=1.41 L=40.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 70 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 550 130 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} 530 100 0 0 {name=l46 lab=VSS}
T {VCM at 0.614 of VDDA: 1.10 V at 1.8 V} 575 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 250 0 0 {name=RCB W=1.41 L=64.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 220 0 1 {name=l47 lab=VCM}
C {lab_pin.sym} 550 280 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 530 250 0 0 {name=l49 lab=VSS}
T {same width as RCT, so the ratio holds} 575 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=MP7
W=16
L=1
nf=4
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
C {lab_pin.sym} 820 20 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 820 80 0 1 {name=l51 lab=VBQ}
C {lab_pin.sym} 780 50 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 820 50 0 1 {name=l53 lab=VDDA}
T {24 uA into the VBQ and VBL branch} 845 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RQL W=1.41 L=75.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l54 lab=VBQ}
C {lab_pin.sym} 800 230 0 1 {name=l55 lab=VBL}
C {lab_pin.sym} 780 200 0 0 {name=l56 lab=VSS}
T {0.4 V between VBQ and VBL} 825 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 350 0 0 {name=RLD W=1.41 L=56.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 320 0 1 {name=l57 lab=VBL}
C {lab_pin.sym} 800 380 0 1 {name=l58 lab=vrep}
C {lab_pin.sym} 780 350 0 0 {name=l59 lab=VSS}
T {0.3 V of tail headroom above the replica} 825 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 500 0 0 {name=MN4
W=2.4
L=0.3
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
C {lab_pin.sym} 840 470 0 1 {name=l60 lab=vrep}
C {lab_pin.sym} 840 530 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 800 500 0 0 {name=l62 lab=vrep}
C {lab_pin.sym} 840 500 0 1 {name=l63 lab=VSS}
T {lower-pair finger replica at its current density} 865 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CCM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l64 lab=VCM}
C {lab_pin.sym} 1000 230 0 1 {name=l65 lab=VSS}
T {1 pF bias decoupling} 1025 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CBQ model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l66 lab=VBQ}
C {lab_pin.sym} 1100 230 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CBL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l68 lab=VBL}
C {lab_pin.sym} 1200 230 0 1 {name=l69 lab=VSS}
T {READY: reference current in range} -300 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=MP8
W=8
L=1
nf=2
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
C {lab_pin.sym} -180 570 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} -180 630 0 1 {name=l71 lab=sense}
C {lab_pin.sym} -220 600 0 0 {name=l72 lab=pb}
C {lab_pin.sym} -180 600 0 1 {name=l73 lab=VDDA}
T {12 uA copy} -155 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 750 0 0 {name=RR W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 720 0 1 {name=l74 lab=sense}
C {lab_pin.sym} -200 780 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -220 750 0 0 {name=l76 lab=VSS}
T {1.25 V at full current, inverter trips near 70 %} -175 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MP9
W=1
L=0.5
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
C {lab_pin.sym} 120 570 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 120 630 0 1 {name=l78 lab=ready_n}
C {lab_pin.sym} 80 600 0 0 {name=l79 lab=sense}
C {lab_pin.sym} 120 600 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MN5
W=0.5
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
C {lab_pin.sym} 120 720 0 1 {name=l81 lab=ready_n}
C {lab_pin.sym} 120 780 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 80 750 0 0 {name=l83 lab=sense}
C {lab_pin.sym} 120 750 0 1 {name=l84 lab=VSS}
T {slow input: long devices} 145 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 600 0 0 {name=MP10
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
C {lab_pin.sym} 370 570 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 370 630 0 1 {name=l86 lab=READY}
C {lab_pin.sym} 330 600 0 0 {name=l87 lab=ready_n}
C {lab_pin.sym} 370 600 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 350 750 0 0 {name=MN6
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
C {lab_pin.sym} 370 720 0 1 {name=l89 lab=READY}
C {lab_pin.sym} 370 780 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 330 750 0 0 {name=l91 lab=ready_n}
C {lab_pin.sym} 370 750 0 1 {name=l92 lab=VSS}
