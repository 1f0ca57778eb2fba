v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} 0 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 -80 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} 200 -80 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} 360 -80 0 0 {name=p3 lab=SAMPLE}
C {devices/iopin.sym} 520 -80 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 680 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MSW
W=16
L=0.15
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
C {devices/lab_pin.sym} 140 90 2 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 100 120 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 140 150 2 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 140 120 2 0 {name=l4 lab=VSS}
T {Sampling switch. 16/0.15 in four fingers gives 56 to 72 ohm over 0 to 1.2 V at every corner} 180 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 120 0 0 {name=MIN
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
C {devices/lab_pin.sym} 840 90 2 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 800 120 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 840 150 2 0 {name=l7 lab=CBOT}
C {devices/lab_pin.sym} 840 120 2 0 {name=l8 lab=VSS}
T {Puts VIN on the boost capacitor bottom. Kept small, because it draws on VIN while CBOT is pulled down at the hold edge} 880 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 120 0 0 {name=MTG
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 150 2 0 {name=l9 lab=GATE}
C {devices/lab_pin.sym} 1500 120 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} 1540 90 2 0 {name=l11 lab=CTOP}
C {devices/lab_pin.sym} 1540 120 2 0 {name=l12 lab=CTOP}
T {Connects CTOP to the switch gate while tracking. Its well sits on CTOP, the highest node. Narrow, so the gate rises slowly enough for MCB to hold CBOT at VSS} 1580 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 120 0 0 {name=MCT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 90 2 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 2200 120 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 2240 150 2 0 {name=l15 lab=CTOP}
C {devices/lab_pin.sym} 2240 120 2 0 {name=l16 lab=VSS}
T {Recharges CTOP to VDDA during hold from the pumped gate NB. NMOS, so no well junction faces CTOP below VDDA. LVT for slow_cold} 2280 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 340 0 0 {name=MPC
W=0.42
L=0.15
nf=1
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
C {devices/lab_pin.sym} 140 310 2 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 100 340 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 140 370 2 0 {name=l19 lab=CTOP}
C {devices/lab_pin.sym} 140 340 2 0 {name=l20 lab=VSS}
T {Precharges CTOP to VDDA - Vt at power-up, before the pump first cycles. LVT, so the first track phase starts from a higher CTOP and leaves CBOT floating for less time} 180 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 340 0 0 {name=MCB
W=4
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
C {devices/lab_pin.sym} 840 310 2 0 {name=l21 lab=CBOT}
C {devices/lab_pin.sym} 800 340 0 0 {name=l22 lab=CBG}
C {devices/lab_pin.sym} 840 370 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 840 340 2 0 {name=l24 lab=VSS}
T {Pulls CBOT to VSS in hold. Strong enough that CTOP follows the gate down at the hold edge. 4 um also holds CBOT within 25 mV of VSS while the gate charges at the track edge} 880 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 340 0 0 {name=MGC
W=8
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1540 310 2 0 {name=l25 lab=GATE}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 1540 370 2 0 {name=l27 lab=MID}
C {devices/lab_pin.sym} 1540 340 2 0 {name=l28 lab=VSS}
T {Cascode of the gate pull-down. Wide and LVT, so MID stays high enough to keep GATE-MID under 1.95 V at a fast gate edge} 1580 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 340 0 0 {name=MGD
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
C {devices/lab_pin.sym} 2240 310 2 0 {name=l29 lab=MID}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l30 lab=SB}
C {devices/lab_pin.sym} 2240 370 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2240 340 2 0 {name=l32 lab=VSS}
T {Gate pull-down. Sets the gate fall rate and so the sampling edge; a weaker device costs SFDR} 2280 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 560 0 0 {name=MGN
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
C {devices/lab_pin.sym} 140 590 2 0 {name=l33 lab=MID}
C {devices/lab_pin.sym} 100 560 0 0 {name=l34 lab=SI}
C {devices/lab_pin.sym} 140 530 2 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 140 560 2 0 {name=l36 lab=VSS}
T {Holds MID near VDDA - Vt while tracking, so MGD never sees the boosted gate through MGC. An NMOS on SI turns off before SB rises, so no channel charge lifts MID above VDDA at the hold edge} 180 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 560 0 0 {name=MKP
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
C {devices/lab_pin.sym} 840 530 2 0 {name=l37 lab=GP}
C {devices/lab_pin.sym} 800 560 0 0 {name=l38 lab=SI}
C {devices/lab_pin.sym} 840 590 2 0 {name=l39 lab=CBOT}
C {devices/lab_pin.sym} 840 560 2 0 {name=l40 lab=VSS}
T {Ties the MTG gate to CBOT while tracking} 880 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 560 0 0 {name=MRP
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 590 2 0 {name=l41 lab=GP}
C {devices/lab_pin.sym} 1500 560 0 0 {name=l42 lab=SI}
C {devices/lab_pin.sym} 1540 530 2 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1540 560 2 0 {name=l44 lab=VDDA}
T {Turns MTG off as SI falls, ahead of the gate pull-down} 1580 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 560 0 0 {name=MP1
W=0.42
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
C {devices/lab_pin.sym} 2240 530 2 0 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 2200 560 0 0 {name=l46 lab=NB2}
C {devices/lab_pin.sym} 2240 590 2 0 {name=l47 lab=NB}
C {devices/lab_pin.sym} 2240 560 2 0 {name=l48 lab=VSS}
T {Cross-coupled pump: restores NB to VDDA while tracking} 2280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 780 0 0 {name=MP2
W=0.42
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
C {devices/lab_pin.sym} 140 750 2 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 100 780 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 140 810 2 0 {name=l51 lab=NB2}
C {devices/lab_pin.sym} 140 780 2 0 {name=l52 lab=VSS}
T {Cross-coupled pump: restores NB2 to VDDA during hold} 180 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 780 0 0 {name=MNB1
W=0.42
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
C {devices/lab_pin.sym} 840 750 2 0 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 800 780 0 0 {name=l54 lab=VDDA}
C {devices/lab_pin.sym} 840 810 2 0 {name=l55 lab=NB}
C {devices/lab_pin.sym} 840 780 2 0 {name=l56 lab=VSS}
T {Keeps NB at or above VDDA - Vt from power-up} 880 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 780 0 0 {name=MNB2
W=0.42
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
C {devices/lab_pin.sym} 1540 750 2 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 1540 810 2 0 {name=l59 lab=NB2}
C {devices/lab_pin.sym} 1540 780 2 0 {name=l60 lab=VSS}
T {Keeps NB2 at or above VDDA - Vt from power-up} 1580 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 780 0 0 {name=MI0P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 810 2 0 {name=l61 lab=SB}
C {devices/lab_pin.sym} 2200 780 0 0 {name=l62 lab=SI}
C {devices/lab_pin.sym} 2240 750 2 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 2240 780 2 0 {name=l64 lab=VDDA}
T {SB inverter, fast edge for the gate pull-down} 2280 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1000 0 0 {name=MI0N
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
C {devices/lab_pin.sym} 140 970 2 0 {name=l65 lab=SB}
C {devices/lab_pin.sym} 100 1000 0 0 {name=l66 lab=SI}
C {devices/lab_pin.sym} 140 1030 2 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 140 1000 2 0 {name=l68 lab=VSS}
T {SB inverter} 180 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1000 0 0 {name=MIPP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1030 2 0 {name=l69 lab=PH1}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l70 lab=SI}
C {devices/lab_pin.sym} 840 970 2 0 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 840 1000 2 0 {name=l72 lab=VDDA}
T {PH1 inverter, drives the NB pump capacitor. Narrow, so the PH1 rise is slow enough not to kick PH2 above VDDA} 880 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1000 0 0 {name=MIPN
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
C {devices/lab_pin.sym} 1540 970 2 0 {name=l73 lab=PH1}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l74 lab=SI}
C {devices/lab_pin.sym} 1540 1030 2 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1540 1000 2 0 {name=l76 lab=VSS}
T {PH1 inverter} 1580 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 1000 0 0 {name=MI4P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1030 2 0 {name=l77 lab=PH2}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l78 lab=PH1}
C {devices/lab_pin.sym} 2240 970 2 0 {name=l79 lab=VDDA}
C {devices/lab_pin.sym} 2240 1000 2 0 {name=l80 lab=VDDA}
T {PH2 inverter, drives the NB2 pump capacitor} 2280 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 1220 0 0 {name=MI4N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1190 2 0 {name=l81 lab=PH2}
C {devices/lab_pin.sym} 100 1220 0 0 {name=l82 lab=PH1}
C {devices/lab_pin.sym} 140 1250 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 140 1220 2 0 {name=l84 lab=VSS}
T {PH2 inverter. LVT, so it starts to pull PH2 down before the PH1 rise can lift it} 180 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1220 0 0 {name=MD1P
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1250 2 0 {name=l85 lab=X1}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l86 lab=SI}
C {devices/lab_pin.sym} 840 1190 2 0 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 840 1220 2 0 {name=l88 lab=VDDA}
T {Delay line input inverter} 880 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1220 0 0 {name=MD1N
W=0.42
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
C {devices/lab_pin.sym} 1540 1190 2 0 {name=l89 lab=X1}
C {devices/lab_pin.sym} 1500 1220 0 0 {name=l90 lab=SI}
C {devices/lab_pin.sym} 1540 1250 2 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1540 1220 2 0 {name=l92 lab=VSS}
T {Delay line input inverter} 1580 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1220 0 0 {name=MRN
W=0.42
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
C {devices/lab_pin.sym} 2240 1190 2 0 {name=l93 lab=X1}
C {devices/lab_pin.sym} 2200 1220 0 0 {name=l94 lab=VDDA}
C {devices/lab_pin.sym} 2240 1250 2 0 {name=l95 lab=S1}
C {devices/lab_pin.sym} 2240 1220 2 0 {name=l96 lab=VSS}
T {Long-channel pass gate, the R of the delay RC. It keeps the SI edge off S1} 2280 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 1440 0 0 {name=MRPP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1470 2 0 {name=l97 lab=X1}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 140 1410 2 0 {name=l99 lab=S1}
C {devices/lab_pin.sym} 140 1440 2 0 {name=l100 lab=VDDA}
T {Long-channel pass gate, PMOS half} 180 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 820 1440 0 0 {name=MD2P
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 1470 2 0 {name=l101 lab=SD}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l102 lab=S1}
C {devices/lab_pin.sym} 840 1410 2 0 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} 840 1440 2 0 {name=l104 lab=VDDA}
T {Delay line output inverter, SD is SI delayed by about 0.5 ns} 880 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1440 0 0 {name=MD2N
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
C {devices/lab_pin.sym} 1540 1410 2 0 {name=l105 lab=SD}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l106 lab=S1}
C {devices/lab_pin.sym} 1540 1470 2 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1540 1440 2 0 {name=l108 lab=VSS}
T {Delay line output inverter} 1580 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2220 1440 0 0 {name=MCGP1
W=0.8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 1470 2 0 {name=l109 lab=CBG}
C {devices/lab_pin.sym} 2200 1440 0 0 {name=l110 lab=SI}
C {devices/lab_pin.sym} 2240 1410 2 0 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 2240 1440 2 0 {name=l112 lab=VDDA}
T {CBG = nand(SI, SD): rises with the hold edge, falls only after GATE has risen. Widened with MCB, so CBG still rises together with SB} 2280 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 1660 0 0 {name=MCGP2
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1690 2 0 {name=l113 lab=CBG}
C {devices/lab_pin.sym} 100 1660 0 0 {name=l114 lab=SD}
C {devices/lab_pin.sym} 140 1630 2 0 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 140 1660 2 0 {name=l116 lab=VDDA}
T {CBG nand} 180 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1660 0 0 {name=MCGN1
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
C {devices/lab_pin.sym} 840 1630 2 0 {name=l117 lab=CBG}
C {devices/lab_pin.sym} 800 1660 0 0 {name=l118 lab=SD}
C {devices/lab_pin.sym} 840 1690 2 0 {name=l119 lab=CGX}
C {devices/lab_pin.sym} 840 1660 2 0 {name=l120 lab=VSS}
T {CBG nand, SD on top so CGX never dips below VSS} 880 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1660 0 0 {name=MCGN2
W=0.8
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
C {devices/lab_pin.sym} 1540 1630 2 0 {name=l121 lab=CGX}
C {devices/lab_pin.sym} 1500 1660 0 0 {name=l122 lab=SI}
C {devices/lab_pin.sym} 1540 1690 2 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1540 1660 2 0 {name=l124 lab=VSS}
T {CBG nand} 1580 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1920 0 0 {name=CB model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1890 2 0 {name=l125 lab=CTOP}
C {devices/lab_pin.sym} 120 1950 2 0 {name=l126 lab=CBOT}
T {Boost capacitor, about 490 fF. The switch then sees about 0.92 VDDA from gate to source at tt} 160 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1920 0 0 {name=CP1 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1890 2 0 {name=l127 lab=NB}
C {devices/lab_pin.sym} 820 1950 2 0 {name=l128 lab=PH1}
T {NB pump capacitor, about 9 fF. Small enough that NB stays under CTOP + 1.95 V on the first cycle} 860 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 1920 0 0 {name=CP2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1890 2 0 {name=l129 lab=NB2}
C {devices/lab_pin.sym} 1520 1950 2 0 {name=l130 lab=PH2}
T {NB2 pump capacitor} 1560 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1920 0 0 {name=CD model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1890 2 0 {name=l131 lab=S1}
C {devices/lab_pin.sym} 2220 1950 2 0 {name=l132 lab=VSS}
T {Delay capacitor, about 20 fF} 2260 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2140 0 0 {name=CPH model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 2110 2 0 {name=l133 lab=PH2}
C {devices/lab_pin.sym} 120 2170 2 0 {name=l134 lab=VSS}
T {Load on PH2 against coupling overshoot} 160 2100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 2140 0 0 {name=MF
W=0.6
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
C {devices/lab_pin.sym} 840 2110 2 0 {name=l135 lab=SAMPLE}
C {devices/lab_pin.sym} 800 2140 0 0 {name=l136 lab=SD}
C {devices/lab_pin.sym} 840 2170 2 0 {name=l137 lab=SI}
C {devices/lab_pin.sym} 840 2140 2 0 {name=l138 lab=VSS}
T {Bypasses RS while SD is high, so SI falls with SAMPLE and the hold edge stays sharp. SD falls about 0.5 ns later, so the next rise of SI goes through RS. Kept at 0.6 um, because its channel charge pulls SI below VSS when SD falls} 880 2100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 2140 0 0 {name=MCS
W=7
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
C {devices/lab_pin.sym} 1540 2110 2 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1500 2140 0 0 {name=l140 lab=SI}
C {devices/lab_pin.sym} 1540 2170 2 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1540 2140 2 0 {name=l142 lab=VSS}
T {Gate capacitor on SI, about 60 fF above Vt. It is charged from SAMPLE, not from VDDA} 1580 2100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 2140 0 0 {name=RS L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 2110 2 0 {name=l143 lab=SAMPLE}
C {devices/lab_pin.sym} 2220 2170 2 0 {name=l144 lab=SI}
C {devices/lab_pin.sym} 2200 2140 0 0 {name=l145 lab=VSS}
T {SAMPLE filter, about 10 kohm at tt. With MCS it gives SI a rise time constant of about 0.7 ns, so the inverters on SI no longer kick their outputs past the rails. SAMPLE itself overshoots by about 30 mV at fast_hot and now reaches no gate} 2260 2100 0 0 0.15 0.15 {}
