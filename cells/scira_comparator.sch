v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with two input pairs and SR latch} -1500 -1560 0 0 0.5 0.5 {}
C {devices/ipin.sym} -900 -1040 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 900 -1040 0 1 {name=p2 lab=INN}
C {devices/ipin.sym} -1500 -1300 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -1500 -1260 0 0 {name=p4 lab=SEL8}
C {devices/opin.sym} 1700 -640 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 1700 -240 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -1500 -1460 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -1500 -1420 0 0 {name=p8 lab=VSS}
T {Tails and input pairs} -760 -1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -1320 0 0 {name=MT8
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -1320 2 0 {name=l1 sel=0 lab=VDDA}
T {lvt, about a third of the 10-bit current} 55 -1328 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -1350 2 0 {name=l2 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -40 -1320 0 0 {name=l3 sel=0 lab=gate8}
N 0 -1290 0 -1260 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -1100 0 0 {name=MT10
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -1100 2 0 {name=l4 sel=0 lab=VDDA}
T {lvt for headroom at 0.6 V and 1.7 V; L 0.5 limits the current at low common mode; W 1.5 keeps the offset shift under 0.5 LSB} 55 -1108 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -1130 2 0 {name=l5 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -40 -1100 0 0 {name=l6 sel=0 lab=gate10}
N 0 -1070 0 -1000 {}
N -620 -1260 0 -1260 {}
N 0 -1260 620 -1260 {}
N -260 -1000 0 -1000 {}
N 0 -1000 260 -1000 {}
C {devices/lab_pin.sym} -620 -1260 0 0 {name=l7 sel=0 lab=tail8}
C {devices/lab_pin.sym} -260 -1000 0 0 {name=l8 sel=0 lab=tail10}
C {sky130_fd_pr/pfet_01v8.sym} -280 -940 0 0 {name=MI10P
W=24
L=0.17
nf=8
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
C {devices/lab_pin.sym} -260 -940 2 0 {name=l9 sel=0 lab=VDDA}
T {MI10P: W x L 4.1 um2 for 4.1 mV offset sigma; L 0.17, because 0.15 raises the offset shift by half} -780 -930 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -640 -940 0 0 {name=MI8P
W=6
L=0.15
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
C {devices/lab_pin.sym} -620 -940 2 0 {name=l10 sel=0 lab=VDDA}
T {MI8P: W x L 0.9 um2 for 9.5 mV offset sigma} -780 -960 0 1 0.2 0.2 {}
N -620 -1260 -620 -970 {}
N -260 -1000 -260 -970 {}
N -660 -940 -700 -940 {}
N -700 -940 -700 -1040 {}
N -300 -940 -340 -940 {}
N -340 -940 -340 -1040 {}
N -900 -1040 -700 -1040 {}
N -700 -1040 -340 -1040 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -820 0 0 {name=MS10P
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -820 2 0 {name=l11 sel=0 lab=VDDA}
T {MS10P, MZ10P: transmission gate, lvt passes both ends of the swing at slow_cold; nmos L 0.18, as 0.15 fails its model check at ff} -780 -810 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -820 0 1 {name=MZ10P
W=2
L=0.18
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
C {devices/lab_pin.sym} -160 -820 0 0 {name=l12 sel=0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -640 -820 0 0 {name=MS8P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -620 -820 2 0 {name=l13 sel=0 lab=VDDA}
T {MS8P, MZ8P: 8-bit transmission gate, minimum size} -780 -840 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -820 0 1 {name=MZ8P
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
C {devices/lab_pin.sym} -520 -820 0 0 {name=l14 sel=0 lab=VSS}
C {devices/lab_pin.sym} -300 -820 0 0 {name=l15 sel=0 lab=SEL8}
C {devices/lab_pin.sym} -120 -820 2 0 {name=l16 sel=0 lab=sel8b}
C {devices/lab_pin.sym} -660 -820 0 0 {name=l17 sel=0 lab=sel8b}
C {devices/lab_pin.sym} -480 -820 2 0 {name=l18 sel=0 lab=SEL8}
N -260 -910 -260 -880 {}
N -260 -880 -260 -850 {}
N -260 -880 -160 -880 {}
N -160 -880 -160 -850 {}
N -620 -910 -620 -880 {}
N -620 -880 -620 -850 {}
N -620 -880 -520 -880 {}
N -520 -880 -520 -850 {}
C {devices/lab_pin.sym} -160 -880 2 0 {name=l19 sel=0 lab=dp10}
C {devices/lab_pin.sym} -520 -880 2 0 {name=l20 sel=0 lab=dp8}
N -620 -790 -620 -760 {}
N -520 -790 -520 -760 {}
N -260 -790 -260 -760 {}
N -160 -790 -160 -760 {}
N -620 -760 -520 -760 {}
N -520 -760 -260 -760 {}
N -260 -760 -160 -760 {}
N -160 -760 -140 -760 {}
N -140 -760 -140 -710 {}
C {devices/lab_pin.sym} -620 -760 0 0 {name=l21 sel=0 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 280 -940 0 1 {name=MI10N
W=24
L=0.17
nf=8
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
C {devices/lab_pin.sym} 260 -940 0 0 {name=l22 sel=0 lab=VDDA}
T {MI10N, MI8N: as MI10P, MI8P} 780 -945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -940 0 1 {name=MI8N
W=6
L=0.15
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
C {devices/lab_pin.sym} 620 -940 0 0 {name=l23 sel=0 lab=VDDA}
N 620 -1260 620 -970 {}
N 260 -1000 260 -970 {}
N 660 -940 700 -940 {}
N 700 -940 700 -1040 {}
N 300 -940 340 -940 {}
N 340 -940 340 -1040 {}
N 900 -1040 700 -1040 {}
N 700 -1040 340 -1040 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -820 0 1 {name=MS10N
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -820 0 0 {name=l24 sel=0 lab=VDDA}
T {MS10N, MZ10N, MS8N, MZ8N: as the P side} 780 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -820 0 0 {name=MZ10N
W=2
L=0.18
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
C {devices/lab_pin.sym} 160 -820 2 0 {name=l25 sel=0 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -820 0 1 {name=MS8N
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -820 0 0 {name=l26 sel=0 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -820 0 0 {name=MZ8N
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
C {devices/lab_pin.sym} 520 -820 2 0 {name=l27 sel=0 lab=VSS}
C {devices/lab_pin.sym} 300 -820 2 0 {name=l28 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 120 -820 0 0 {name=l29 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 660 -820 2 0 {name=l30 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 480 -820 0 0 {name=l31 sel=0 lab=SEL8}
N 260 -910 260 -880 {}
N 260 -880 260 -850 {}
N 260 -880 160 -880 {}
N 160 -880 160 -850 {}
N 620 -910 620 -880 {}
N 620 -880 620 -850 {}
N 620 -880 520 -880 {}
N 520 -880 520 -850 {}
C {devices/lab_pin.sym} 160 -880 0 0 {name=l32 sel=0 lab=dn10}
C {devices/lab_pin.sym} 520 -880 0 0 {name=l33 sel=0 lab=dn8}
N 620 -790 620 -760 {}
N 520 -790 520 -760 {}
N 260 -790 260 -760 {}
N 160 -790 160 -760 {}
N 620 -760 520 -760 {}
N 520 -760 260 -760 {}
N 260 -760 160 -760 {}
N 160 -760 140 -760 {}
N 140 -760 140 -710 {}
C {devices/lab_pin.sym} 620 -760 2 0 {name=l34 sel=0 lab=xn}
T {Latch and reset} -800 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -680 0 1 {name=MLPP
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -680 0 0 {name=l35 sel=0 lab=VDDA}
T {as MLPN} -195 -688 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -680 0 0 {name=MLPN
W=8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -680 2 0 {name=l36 sel=0 lab=VDDA}
T {MLPP, MLPN: lvt engages before the pair leaves saturation at 20 mV; W x L 2.8 um2 holds the offset shift} 195 -688 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -520 0 1 {name=MLNP
W=2
L=0.18
nf=2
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
C {devices/lab_pin.sym} -140 -520 0 0 {name=l37 sel=0 lab=VSS}
T {as MLNN} -195 -528 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -520 0 0 {name=MLNN
W=2
L=0.18
nf=2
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
C {devices/lab_pin.sym} 140 -520 2 0 {name=l38 sel=0 lab=VSS}
T {MLNP, MLNN: lvt starts regeneration early; 2 um keeps ap and an light and lowers the offset shift against 4 um} 160 -450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -140 -490 0 0 {name=l39 sel=0 lab=VSS}
C {devices/lab_pin.sym} 140 -490 2 0 {name=l40 sel=0 lab=VSS}
N -140 -650 -140 -620 {}
N -140 -620 -140 -580 {}
N -140 -580 -140 -550 {}
N 140 -650 140 -600 {}
N 140 -600 140 -580 {}
N 140 -580 140 -550 {}
N -100 -680 -100 -600 {}
N -100 -600 -100 -520 {}
N 100 -680 100 -620 {}
N 100 -620 100 -520 {}
N -100 -600 140 -600 {}
N 100 -620 -140 -620 {}
C {sky130_fd_pr/nfet_01v8.sym} -440 -520 0 0 {name=MRAP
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
C {devices/lab_pin.sym} -420 -520 2 0 {name=l41 sel=0 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -520 0 1 {name=MRAN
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
C {devices/lab_pin.sym} 420 -520 0 0 {name=l42 sel=0 lab=VSS}
T {MRAP, MRAN: reset ap and an. xp and xn have no reset: they settle near the latch threshold through MLPP and MLPN, which saves charging them in each decision} 160 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -460 -520 0 0 {name=l43 sel=0 lab=clkb}
C {devices/lab_pin.sym} 460 -520 2 0 {name=l44 sel=0 lab=clkb}
C {devices/lab_pin.sym} -420 -490 2 0 {name=l45 sel=0 lab=VSS}
C {devices/lab_pin.sym} 420 -490 0 0 {name=l46 sel=0 lab=VSS}
N -420 -550 -420 -580 {}
N -420 -580 -140 -580 {}
N 420 -550 420 -580 {}
N 420 -580 140 -580 {}
C {devices/lab_pin.sym} -420 -580 0 0 {name=l47 sel=0 lab=ap}
C {devices/lab_pin.sym} 420 -580 2 0 {name=l48 sel=0 lab=an}
T {SR latch} 900 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -700 0 0 {name=MBPP
W=0.84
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
C {devices/lab_pin.sym} 940 -700 2 0 {name=l49 sel=0 lab=VDDA}
T {balanced inverter, threshold near 0.8 V above the 0.67 V common-mode peak of ap and an} 995 -708 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -580 0 0 {name=MBPN
W=0.84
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
C {devices/lab_pin.sym} 940 -580 2 0 {name=l50 sel=0 lab=VSS}
T {as MBPP} 995 -588 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -730 2 0 {name=l51 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 940 -550 2 0 {name=l52 sel=0 lab=VSS}
N 940 -670 940 -640 {}
N 940 -640 940 -610 {}
N 900 -700 880 -700 {}
N 880 -700 880 -640 {}
N 880 -640 880 -580 {}
N 880 -580 900 -580 {}
N 840 -640 880 -640 {}
C {devices/lab_pin.sym} 840 -640 0 0 {name=l53 sel=0 lab=ap}
N 940 -640 1040 -640 {}
C {devices/lab_pin.sym} 1040 -640 2 0 {name=l54 sel=0 lab=rstb}
C {sky130_fd_pr/pfet_01v8.sym} 920 -300 0 0 {name=MBNP
W=0.84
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
C {devices/lab_pin.sym} 940 -300 2 0 {name=l55 sel=0 lab=VDDA}
T {as MBPP} 995 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -180 0 0 {name=MBNN
W=0.84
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
C {devices/lab_pin.sym} 940 -180 2 0 {name=l56 sel=0 lab=VSS}
T {as MBPP} 995 -188 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 -330 2 0 {name=l57 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 940 -150 2 0 {name=l58 sel=0 lab=VSS}
N 940 -270 940 -240 {}
N 940 -240 940 -210 {}
N 900 -300 880 -300 {}
N 880 -300 880 -240 {}
N 880 -240 880 -180 {}
N 880 -180 900 -180 {}
N 840 -240 880 -240 {}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l59 sel=0 lab=an}
N 940 -240 1040 -240 {}
C {devices/lab_pin.sym} 1040 -240 2 0 {name=l60 sel=0 lab=setb}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -700 0 0 {name=MQPA
W=1.0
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
C {devices/lab_pin.sym} 1460 -700 2 0 {name=l61 sel=0 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -700 0 0 {name=MQPB
W=1.0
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
C {devices/lab_pin.sym} 1600 -700 2 0 {name=l62 sel=0 lab=VDDA}
T {MQPA, MQPB: NAND latch, OUTP = NAND(setb, OUTN); 1 um, the widest pmos of the logic row} 1655 -708 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -580 0 0 {name=MQPC
W=1.5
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
C {devices/lab_pin.sym} 1460 -580 2 0 {name=l63 sel=0 lab=VSS}
T {1.5 um drives the output load} 1515 -588 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -480 0 0 {name=MQPD
W=1.5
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
C {devices/lab_pin.sym} 1460 -480 2 0 {name=l64 sel=0 lab=VSS}
T {as MQPC} 1515 -488 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -730 2 0 {name=l65 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 1600 -730 2 0 {name=l66 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 1460 -450 2 0 {name=l67 sel=0 lab=VSS}
N 1460 -670 1460 -640 {}
N 1460 -640 1460 -610 {}
N 1600 -670 1600 -640 {}
N 1460 -640 1600 -640 {}
N 1600 -640 1700 -640 {}
N 1460 -550 1460 -530 {}
N 1460 -530 1460 -510 {}
C {devices/lab_pin.sym} 1460 -530 2 0 {name=l68 sel=0 lab=qpm}
N 1420 -700 1400 -700 {}
N 1400 -700 1400 -640 {}
N 1400 -640 1400 -580 {}
N 1400 -580 1420 -580 {}
N 1360 -640 1400 -640 {}
C {devices/lab_pin.sym} 1360 -640 0 0 {name=l69 sel=0 lab=setb}
N 1560 -700 1540 -700 {}
N 1540 -700 1540 -740 {}
C {devices/lab_pin.sym} 1540 -740 0 0 {name=l70 sel=0 lab=OUTN}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l71 sel=0 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=MQNA
W=1.0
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
C {devices/lab_pin.sym} 1460 -300 2 0 {name=l72 sel=0 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -300 0 0 {name=MQNB
W=1.0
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
C {devices/lab_pin.sym} 1600 -300 2 0 {name=l73 sel=0 lab=VDDA}
T {MQNA, MQNB: as MQPA, MQPB} 1655 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -180 0 0 {name=MQNC
W=1.5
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
C {devices/lab_pin.sym} 1460 -180 2 0 {name=l74 sel=0 lab=VSS}
T {as MQPC} 1515 -188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -80 0 0 {name=MQND
W=1.5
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
C {devices/lab_pin.sym} 1460 -80 2 0 {name=l75 sel=0 lab=VSS}
T {as MQPC} 1515 -88 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -330 2 0 {name=l76 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 1600 -330 2 0 {name=l77 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 1460 -50 2 0 {name=l78 sel=0 lab=VSS}
N 1460 -270 1460 -240 {}
N 1460 -240 1460 -210 {}
N 1600 -270 1600 -240 {}
N 1460 -240 1600 -240 {}
N 1600 -240 1700 -240 {}
N 1460 -150 1460 -130 {}
N 1460 -130 1460 -110 {}
C {devices/lab_pin.sym} 1460 -130 2 0 {name=l79 sel=0 lab=qnm}
N 1420 -300 1400 -300 {}
N 1400 -300 1400 -240 {}
N 1400 -240 1400 -180 {}
N 1400 -180 1420 -180 {}
N 1360 -240 1400 -240 {}
C {devices/lab_pin.sym} 1360 -240 0 0 {name=l80 sel=0 lab=rstb}
N 1560 -300 1540 -300 {}
N 1540 -300 1540 -340 {}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l81 sel=0 lab=OUTP}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l82 sel=0 lab=OUTP}
T {Clock, select and tail drivers} -1500 -1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -1060 0 0 {name=MCKP
W=1.0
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
C {devices/lab_pin.sym} -1380 -1060 2 0 {name=l83 sel=0 lab=VDDA}
T {clkb for the two latch resets} -1325 -1068 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -940 0 0 {name=MCKN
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
C {devices/lab_pin.sym} -1380 -940 2 0 {name=l84 sel=0 lab=VSS}
T {as MCKP, half width} -1325 -948 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 -1090 2 0 {name=l85 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -1380 -910 2 0 {name=l86 sel=0 lab=VSS}
N -1380 -1030 -1380 -1000 {}
N -1380 -1000 -1380 -970 {}
N -1420 -1060 -1440 -1060 {}
N -1440 -1060 -1440 -1000 {}
N -1440 -1000 -1440 -940 {}
N -1440 -940 -1420 -940 {}
N -1480 -1000 -1440 -1000 {}
C {devices/lab_pin.sym} -1480 -1000 0 0 {name=l87 sel=0 lab=CLKC}
N -1380 -1000 -1300 -1000 {}
C {devices/lab_pin.sym} -1300 -1000 2 0 {name=l88 sel=0 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -760 0 0 {name=MSLP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -760 2 0 {name=l89 sel=0 lab=VDDA}
T {static select inverter, minimum size} -1325 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -640 0 0 {name=MSLN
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
C {devices/lab_pin.sym} -1380 -640 2 0 {name=l90 sel=0 lab=VSS}
T {as MSLP} -1325 -648 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 -790 2 0 {name=l91 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -1380 -610 2 0 {name=l92 sel=0 lab=VSS}
N -1380 -730 -1380 -700 {}
N -1380 -700 -1380 -670 {}
N -1420 -760 -1440 -760 {}
N -1440 -760 -1440 -700 {}
N -1440 -700 -1440 -640 {}
N -1440 -640 -1420 -640 {}
N -1480 -700 -1440 -700 {}
C {devices/lab_pin.sym} -1480 -700 0 0 {name=l93 sel=0 lab=SEL8}
N -1380 -700 -1300 -700 {}
C {devices/lab_pin.sym} -1300 -700 2 0 {name=l94 sel=0 lab=sel8b}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -420 0 0 {name=MG10A
W=0.84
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
C {devices/lab_pin.sym} -1380 -420 2 0 {name=l95 sel=0 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -420 0 0 {name=MG10B
W=0.84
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
C {devices/lab_pin.sym} -1240 -420 2 0 {name=l96 sel=0 lab=VDDA}
T {MG10A, MG10B: pull gate10 up through reset} -1185 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -300 0 0 {name=MG10C
W=1.5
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
C {devices/lab_pin.sym} -1380 -300 2 0 {name=l97 sel=0 lab=VSS}
T {series pull-down, turns the tail on within 0.2 ns} -1325 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -200 0 0 {name=MG10D
W=1.5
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
C {devices/lab_pin.sym} -1380 -200 2 0 {name=l98 sel=0 lab=VSS}
T {as MG10C} -1325 -208 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 -450 2 0 {name=l99 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -1240 -450 2 0 {name=l100 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -1380 -170 2 0 {name=l101 sel=0 lab=VSS}
N -1380 -390 -1380 -360 {}
N -1380 -360 -1380 -330 {}
N -1240 -390 -1240 -360 {}
N -1380 -360 -1240 -360 {}
N -1240 -360 -1160 -360 {}
C {devices/lab_pin.sym} -1160 -360 2 0 {name=l102 sel=0 lab=gate10}
N -1380 -270 -1380 -250 {}
N -1380 -250 -1380 -230 {}
C {devices/lab_pin.sym} -1380 -250 2 0 {name=l103 sel=0 lab=g10m}
N -1420 -420 -1440 -420 {}
N -1440 -420 -1440 -360 {}
N -1440 -360 -1440 -300 {}
N -1440 -300 -1420 -300 {}
N -1480 -360 -1440 -360 {}
C {devices/lab_pin.sym} -1480 -360 0 0 {name=l104 sel=0 lab=CLKC}
N -1280 -420 -1300 -420 {}
N -1300 -420 -1300 -460 {}
C {devices/lab_pin.sym} -1300 -460 0 0 {name=l105 sel=0 lab=sel8b}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l106 sel=0 lab=sel8b}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -20 0 0 {name=MG8A
W=0.84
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
C {devices/lab_pin.sym} -1380 -20 2 0 {name=l107 sel=0 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} -1260 -20 0 0 {name=MG8B
W=0.84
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
C {devices/lab_pin.sym} -1240 -20 2 0 {name=l108 sel=0 lab=VDDA}
T {MG8A, MG8B: as MG10A} -1185 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 100 0 0 {name=MG8C
W=1.0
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
C {devices/lab_pin.sym} -1380 100 2 0 {name=l109 sel=0 lab=VSS}
T {the 8-bit tail gate is a third of the 10-bit one} -1325 92 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 200 0 0 {name=MG8D
W=1.0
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
C {devices/lab_pin.sym} -1380 200 2 0 {name=l110 sel=0 lab=VSS}
T {as MG8C} -1325 192 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 -50 2 0 {name=l111 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -1240 -50 2 0 {name=l112 sel=0 lab=VDDA}
C {devices/lab_pin.sym} -1380 230 2 0 {name=l113 sel=0 lab=VSS}
N -1380 10 -1380 40 {}
N -1380 40 -1380 70 {}
N -1240 10 -1240 40 {}
N -1380 40 -1240 40 {}
N -1240 40 -1160 40 {}
C {devices/lab_pin.sym} -1160 40 2 0 {name=l114 sel=0 lab=gate8}
N -1380 130 -1380 150 {}
N -1380 150 -1380 170 {}
C {devices/lab_pin.sym} -1380 150 2 0 {name=l115 sel=0 lab=g8m}
N -1420 -20 -1440 -20 {}
N -1440 -20 -1440 40 {}
N -1440 40 -1440 100 {}
N -1440 100 -1420 100 {}
N -1480 40 -1440 40 {}
C {devices/lab_pin.sym} -1480 40 0 0 {name=l116 sel=0 lab=CLKC}
N -1280 -20 -1300 -20 {}
N -1300 -20 -1300 -60 {}
C {devices/lab_pin.sym} -1300 -60 0 0 {name=l117 sel=0 lab=SEL8}
C {devices/lab_pin.sym} -1420 200 0 0 {name=l118 sel=0 lab=SEL8}
