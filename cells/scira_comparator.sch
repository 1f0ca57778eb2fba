v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with two input pairs and SR latch} 0 -1400 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -1300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -1260 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 0 -1220 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} 0 -1180 0 0 {name=p4 lab=SEL8}
C {devices/opin.sym} 200 -1140 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 200 -1100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 200 -1060 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} 200 -1020 0 0 {name=p8 lab=VSS}
T {Clock and select} 440 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1180 0 0 {name=MCKP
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
C {devices/lab_pin.sym} 520 -1210 2 0 {name=l1 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 520 -1150 2 0 {name=l2 sel=0 lab=clkb}
C {devices/lab_pin.sym} 480 -1180 0 0 {name=l3 sel=0 lab=CLKC}
C {devices/lab_pin.sym} 520 -1180 2 0 {name=l4 sel=0 lab=VDDA}
T {clock inverter for the four reset switches} 620 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -980 0 0 {name=MCKN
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
C {devices/lab_pin.sym} 520 -1010 2 0 {name=l5 sel=0 lab=clkb}
C {devices/lab_pin.sym} 520 -950 2 0 {name=l6 sel=0 lab=VSS}
C {devices/lab_pin.sym} 480 -980 0 0 {name=l7 sel=0 lab=CLKC}
C {devices/lab_pin.sym} 520 -980 2 0 {name=l8 sel=0 lab=VSS}
T {as MCKP} 620 -1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -780 0 0 {name=MSLP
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
C {devices/lab_pin.sym} 520 -810 2 0 {name=l9 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 520 -750 2 0 {name=l10 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 480 -780 0 0 {name=l11 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 520 -780 2 0 {name=l12 sel=0 lab=VDDA}
T {static select inverter, minimum size} 620 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -580 0 0 {name=MSLN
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
C {devices/lab_pin.sym} 520 -610 2 0 {name=l13 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 520 -550 2 0 {name=l14 sel=0 lab=VSS}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l15 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 520 -580 2 0 {name=l16 sel=0 lab=VSS}
T {as MSLP} 620 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MG10A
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
C {devices/lab_pin.sym} 520 -410 2 0 {name=l17 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 520 -350 2 0 {name=l18 sel=0 lab=gate10}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l19 sel=0 lab=CLKC}
C {devices/lab_pin.sym} 520 -380 2 0 {name=l20 sel=0 lab=VDDA}
T {NAND of CLKC and SEL8 low drives the 10-bit tail gate} 620 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=MG10B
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
C {devices/lab_pin.sym} 520 -210 2 0 {name=l21 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 520 -150 2 0 {name=l22 sel=0 lab=gate10}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l23 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 520 -180 2 0 {name=l24 sel=0 lab=VDDA}
T {as MG10A} 620 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MG10C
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
C {devices/lab_pin.sym} 520 -10 2 0 {name=l25 sel=0 lab=gate10}
C {devices/lab_pin.sym} 520 50 2 0 {name=l26 sel=0 lab=g10m}
C {devices/lab_pin.sym} 480 20 0 0 {name=l27 sel=0 lab=CLKC}
C {devices/lab_pin.sym} 520 20 2 0 {name=l28 sel=0 lab=VSS}
T {series pull-down sized to turn the tail on within 0.2 ns} 620 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MG10D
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
C {devices/lab_pin.sym} 520 190 2 0 {name=l29 sel=0 lab=g10m}
C {devices/lab_pin.sym} 520 250 2 0 {name=l30 sel=0 lab=VSS}
C {devices/lab_pin.sym} 480 220 0 0 {name=l31 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 520 220 2 0 {name=l32 sel=0 lab=VSS}
T {as MG10C} 620 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MG8A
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
C {devices/lab_pin.sym} 520 390 2 0 {name=l33 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 520 450 2 0 {name=l34 sel=0 lab=gate8}
C {devices/lab_pin.sym} 480 420 0 0 {name=l35 sel=0 lab=CLKC}
C {devices/lab_pin.sym} 520 420 2 0 {name=l36 sel=0 lab=VDDA}
T {NAND of CLKC and SEL8 drives the 8-bit tail gate} 620 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 620 0 0 {name=MG8B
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
C {devices/lab_pin.sym} 520 590 2 0 {name=l37 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 520 650 2 0 {name=l38 sel=0 lab=gate8}
C {devices/lab_pin.sym} 480 620 0 0 {name=l39 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 520 620 2 0 {name=l40 sel=0 lab=VDDA}
T {as MG8A} 620 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=MG8C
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
C {devices/lab_pin.sym} 520 790 2 0 {name=l41 sel=0 lab=gate8}
C {devices/lab_pin.sym} 520 850 2 0 {name=l42 sel=0 lab=g8m}
C {devices/lab_pin.sym} 480 820 0 0 {name=l43 sel=0 lab=CLKC}
C {devices/lab_pin.sym} 520 820 2 0 {name=l44 sel=0 lab=VSS}
T {as MG8A} 620 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=MG8D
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
C {devices/lab_pin.sym} 520 990 2 0 {name=l45 sel=0 lab=g8m}
C {devices/lab_pin.sym} 520 1050 2 0 {name=l46 sel=0 lab=VSS}
C {devices/lab_pin.sym} 480 1020 0 0 {name=l47 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 520 1020 2 0 {name=l48 sel=0 lab=VSS}
T {as MG8A} 620 990 0 0 0.25 0.25 {}
T {10-bit pair} 1440 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1180 0 0 {name=MT10
W=1.4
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
C {devices/lab_pin.sym} 1520 -1210 2 0 {name=l49 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 1520 -1150 2 0 {name=l50 sel=0 lab=tail10}
C {devices/lab_pin.sym} 1480 -1180 0 0 {name=l51 sel=0 lab=gate10}
C {devices/lab_pin.sym} 1520 -1180 2 0 {name=l52 sel=0 lab=VDDA}
T {lvt keeps the drop small at 0.6 V common mode and 1.7 V supply, L 0.5 limits the current at low common mode, W 1.4 carries the drawn wiring at slow_cold and keeps the offset shift under 0.5 LSB} 1620 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -980 0 0 {name=MI10P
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
C {devices/lab_pin.sym} 1520 -1010 2 0 {name=l53 sel=0 lab=tail10}
C {devices/lab_pin.sym} 1520 -950 2 0 {name=l54 sel=0 lab=dp10}
C {devices/lab_pin.sym} 1480 -980 0 0 {name=l55 sel=0 lab=INP}
C {devices/lab_pin.sym} 1520 -980 2 0 {name=l56 sel=0 lab=VDDA}
T {WL 4.1 um2 for 4.1 mV offset sigma, L 0.17 trades headroom at slow_cold against output resistance} 1620 -1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -780 0 0 {name=MI10N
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
C {devices/lab_pin.sym} 1520 -810 2 0 {name=l57 sel=0 lab=tail10}
C {devices/lab_pin.sym} 1520 -750 2 0 {name=l58 sel=0 lab=dn10}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l59 sel=0 lab=INN}
C {devices/lab_pin.sym} 1520 -780 2 0 {name=l60 sel=0 lab=VDDA}
T {as MI10P} 1620 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -580 0 0 {name=MS10P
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
C {devices/lab_pin.sym} 1520 -610 2 0 {name=l61 sel=0 lab=dp10}
C {devices/lab_pin.sym} 1520 -550 2 0 {name=l62 sel=0 lab=xp}
C {devices/lab_pin.sym} 1480 -580 0 0 {name=l63 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 1520 -580 2 0 {name=l64 sel=0 lab=VDDA}
T {transmission gate isolates the pair, lvt pmos passes the top of the swing at slow_cold} 1620 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -380 0 0 {name=MS10N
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
C {devices/lab_pin.sym} 1520 -410 2 0 {name=l65 sel=0 lab=dn10}
C {devices/lab_pin.sym} 1520 -350 2 0 {name=l66 sel=0 lab=xn}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l67 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 1520 -380 2 0 {name=l68 sel=0 lab=VDDA}
T {as MS10P} 1620 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -180 0 0 {name=MZ10P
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
C {devices/lab_pin.sym} 1520 -210 2 0 {name=l69 sel=0 lab=dp10}
C {devices/lab_pin.sym} 1520 -150 2 0 {name=l70 sel=0 lab=xp}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l71 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 1520 -180 2 0 {name=l72 sel=0 lab=VSS}
T {lvt nmos passes the start of the integration, L 0.18 (the 0.15 um lvt bin fails its model check at ff)} 1620 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 20 0 0 {name=MZ10N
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
C {devices/lab_pin.sym} 1520 -10 2 0 {name=l73 sel=0 lab=dn10}
C {devices/lab_pin.sym} 1520 50 2 0 {name=l74 sel=0 lab=xn}
C {devices/lab_pin.sym} 1480 20 0 0 {name=l75 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 1520 20 2 0 {name=l76 sel=0 lab=VSS}
T {as MZ10P} 1620 -10 0 0 0.25 0.25 {}
T {8-bit pair} 2440 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1180 0 0 {name=MT8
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
C {devices/lab_pin.sym} 2520 -1210 2 0 {name=l77 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 2520 -1150 2 0 {name=l78 sel=0 lab=tail8}
C {devices/lab_pin.sym} 2480 -1180 0 0 {name=l79 sel=0 lab=gate8}
C {devices/lab_pin.sym} 2520 -1180 2 0 {name=l80 sel=0 lab=VDDA}
T {lvt tail at about a third of the 10-bit current} 2620 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -980 0 0 {name=MI8P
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
C {devices/lab_pin.sym} 2520 -1010 2 0 {name=l81 sel=0 lab=tail8}
C {devices/lab_pin.sym} 2520 -950 2 0 {name=l82 sel=0 lab=dp8}
C {devices/lab_pin.sym} 2480 -980 0 0 {name=l83 sel=0 lab=INP}
C {devices/lab_pin.sym} 2520 -980 2 0 {name=l84 sel=0 lab=VDDA}
T {WL 0.9 um2 for 8.7 mV offset sigma} 2620 -1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -780 0 0 {name=MI8N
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
C {devices/lab_pin.sym} 2520 -810 2 0 {name=l85 sel=0 lab=tail8}
C {devices/lab_pin.sym} 2520 -750 2 0 {name=l86 sel=0 lab=dn8}
C {devices/lab_pin.sym} 2480 -780 0 0 {name=l87 sel=0 lab=INN}
C {devices/lab_pin.sym} 2520 -780 2 0 {name=l88 sel=0 lab=VDDA}
T {as MI8P} 2620 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -580 0 0 {name=MS8P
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
C {devices/lab_pin.sym} 2520 -610 2 0 {name=l89 sel=0 lab=dp8}
C {devices/lab_pin.sym} 2520 -550 2 0 {name=l90 sel=0 lab=xp}
C {devices/lab_pin.sym} 2480 -580 0 0 {name=l91 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 2520 -580 2 0 {name=l92 sel=0 lab=VDDA}
T {transmission gate isolates the pair, on when SEL8 is high} 2620 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -380 0 0 {name=MS8N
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
C {devices/lab_pin.sym} 2520 -410 2 0 {name=l93 sel=0 lab=dn8}
C {devices/lab_pin.sym} 2520 -350 2 0 {name=l94 sel=0 lab=xn}
C {devices/lab_pin.sym} 2480 -380 0 0 {name=l95 sel=0 lab=sel8b}
C {devices/lab_pin.sym} 2520 -380 2 0 {name=l96 sel=0 lab=VDDA}
T {as MS8P} 2620 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -180 0 0 {name=MZ8P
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
C {devices/lab_pin.sym} 2520 -210 2 0 {name=l97 sel=0 lab=dp8}
C {devices/lab_pin.sym} 2520 -150 2 0 {name=l98 sel=0 lab=xp}
C {devices/lab_pin.sym} 2480 -180 0 0 {name=l99 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 2520 -180 2 0 {name=l100 sel=0 lab=VSS}
T {as MS8P} 2620 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 20 0 0 {name=MZ8N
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
C {devices/lab_pin.sym} 2520 -10 2 0 {name=l101 sel=0 lab=dn8}
C {devices/lab_pin.sym} 2520 50 2 0 {name=l102 sel=0 lab=xn}
C {devices/lab_pin.sym} 2480 20 0 0 {name=l103 sel=0 lab=SEL8}
C {devices/lab_pin.sym} 2520 20 2 0 {name=l104 sel=0 lab=VSS}
T {as MS8P} 2620 -10 0 0 0.25 0.25 {}
T {Latch and reset} 3440 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -1180 0 0 {name=MLPP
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
C {devices/lab_pin.sym} 3520 -1210 2 0 {name=l105 sel=0 lab=xp}
C {devices/lab_pin.sym} 3520 -1150 2 0 {name=l106 sel=0 lab=ap}
C {devices/lab_pin.sym} 3480 -1180 0 0 {name=l107 sel=0 lab=an}
C {devices/lab_pin.sym} 3520 -1180 2 0 {name=l108 sel=0 lab=VDDA}
T {lvt engages before the pair leaves saturation at 20 mV, WL 2.8 um2 holds the offset shift} 3620 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -980 0 0 {name=MLPN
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
C {devices/lab_pin.sym} 3520 -1010 2 0 {name=l109 sel=0 lab=xn}
C {devices/lab_pin.sym} 3520 -950 2 0 {name=l110 sel=0 lab=an}
C {devices/lab_pin.sym} 3480 -980 0 0 {name=l111 sel=0 lab=ap}
C {devices/lab_pin.sym} 3520 -980 2 0 {name=l112 sel=0 lab=VDDA}
T {as MLPP} 3620 -1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -780 0 0 {name=MLNP
W=4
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
C {devices/lab_pin.sym} 3520 -810 2 0 {name=l113 sel=0 lab=ap}
C {devices/lab_pin.sym} 3520 -750 2 0 {name=l114 sel=0 lab=VSS}
C {devices/lab_pin.sym} 3480 -780 0 0 {name=l115 sel=0 lab=an}
C {devices/lab_pin.sym} 3520 -780 2 0 {name=l116 sel=0 lab=VSS}
T {lvt starts regeneration at a lower output voltage} 3620 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -580 0 0 {name=MLNN
W=4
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
C {devices/lab_pin.sym} 3520 -610 2 0 {name=l117 sel=0 lab=an}
C {devices/lab_pin.sym} 3520 -550 2 0 {name=l118 sel=0 lab=VSS}
C {devices/lab_pin.sym} 3480 -580 0 0 {name=l119 sel=0 lab=ap}
C {devices/lab_pin.sym} 3520 -580 2 0 {name=l120 sel=0 lab=VSS}
T {as MLNP} 3620 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -380 0 0 {name=MRXP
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
C {devices/lab_pin.sym} 3520 -410 2 0 {name=l121 sel=0 lab=xp}
C {devices/lab_pin.sym} 3520 -350 2 0 {name=l122 sel=0 lab=VSS}
C {devices/lab_pin.sym} 3480 -380 0 0 {name=l123 sel=0 lab=clkb}
C {devices/lab_pin.sym} 3520 -380 2 0 {name=l124 sel=0 lab=VSS}
T {reset switches, done well within the reset half-period} 3620 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -180 0 0 {name=MRXN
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
C {devices/lab_pin.sym} 3520 -210 2 0 {name=l125 sel=0 lab=xn}
C {devices/lab_pin.sym} 3520 -150 2 0 {name=l126 sel=0 lab=VSS}
C {devices/lab_pin.sym} 3480 -180 0 0 {name=l127 sel=0 lab=clkb}
C {devices/lab_pin.sym} 3520 -180 2 0 {name=l128 sel=0 lab=VSS}
T {as MRXP} 3620 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 20 0 0 {name=MRAP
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
C {devices/lab_pin.sym} 3520 -10 2 0 {name=l129 sel=0 lab=ap}
C {devices/lab_pin.sym} 3520 50 2 0 {name=l130 sel=0 lab=VSS}
C {devices/lab_pin.sym} 3480 20 0 0 {name=l131 sel=0 lab=clkb}
C {devices/lab_pin.sym} 3520 20 2 0 {name=l132 sel=0 lab=VSS}
T {as MRXP} 3620 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 220 0 0 {name=MRAN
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
C {devices/lab_pin.sym} 3520 190 2 0 {name=l133 sel=0 lab=an}
C {devices/lab_pin.sym} 3520 250 2 0 {name=l134 sel=0 lab=VSS}
C {devices/lab_pin.sym} 3480 220 0 0 {name=l135 sel=0 lab=clkb}
C {devices/lab_pin.sym} 3520 220 2 0 {name=l136 sel=0 lab=VSS}
T {as MRXP} 3620 190 0 0 0.25 0.25 {}
T {SR latch} 4440 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1180 0 0 {name=MBPP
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
C {devices/lab_pin.sym} 4520 -1210 2 0 {name=l137 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 4520 -1150 2 0 {name=l138 sel=0 lab=rstb}
C {devices/lab_pin.sym} 4480 -1180 0 0 {name=l139 sel=0 lab=ap}
C {devices/lab_pin.sym} 4520 -1180 2 0 {name=l140 sel=0 lab=VDDA}
T {balanced inverter, threshold near 0.8 V above the 0.67 V common-mode peak of ap and an} 4620 -1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -980 0 0 {name=MBPN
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
C {devices/lab_pin.sym} 4520 -1010 2 0 {name=l141 sel=0 lab=rstb}
C {devices/lab_pin.sym} 4520 -950 2 0 {name=l142 sel=0 lab=VSS}
C {devices/lab_pin.sym} 4480 -980 0 0 {name=l143 sel=0 lab=ap}
C {devices/lab_pin.sym} 4520 -980 2 0 {name=l144 sel=0 lab=VSS}
T {as MBPP} 4620 -1010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -780 0 0 {name=MBNP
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
C {devices/lab_pin.sym} 4520 -810 2 0 {name=l145 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 4520 -750 2 0 {name=l146 sel=0 lab=setb}
C {devices/lab_pin.sym} 4480 -780 0 0 {name=l147 sel=0 lab=an}
C {devices/lab_pin.sym} 4520 -780 2 0 {name=l148 sel=0 lab=VDDA}
T {as MBPP} 4620 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -580 0 0 {name=MBNN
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
C {devices/lab_pin.sym} 4520 -610 2 0 {name=l149 sel=0 lab=setb}
C {devices/lab_pin.sym} 4520 -550 2 0 {name=l150 sel=0 lab=VSS}
C {devices/lab_pin.sym} 4480 -580 0 0 {name=l151 sel=0 lab=an}
C {devices/lab_pin.sym} 4520 -580 2 0 {name=l152 sel=0 lab=VSS}
T {as MBPP} 4620 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -380 0 0 {name=MQPA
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
C {devices/lab_pin.sym} 4520 -410 2 0 {name=l153 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 4520 -350 2 0 {name=l154 sel=0 lab=OUTP}
C {devices/lab_pin.sym} 4480 -380 0 0 {name=l155 sel=0 lab=setb}
C {devices/lab_pin.sym} 4520 -380 2 0 {name=l156 sel=0 lab=VDDA}
T {NAND latch, OUTP = NAND(setb, OUTN)} 4620 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -180 0 0 {name=MQPB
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
C {devices/lab_pin.sym} 4520 -210 2 0 {name=l157 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 4520 -150 2 0 {name=l158 sel=0 lab=OUTP}
C {devices/lab_pin.sym} 4480 -180 0 0 {name=l159 sel=0 lab=OUTN}
C {devices/lab_pin.sym} 4520 -180 2 0 {name=l160 sel=0 lab=VDDA}
T {as MQPA} 4620 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 20 0 0 {name=MQPC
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
C {devices/lab_pin.sym} 4520 -10 2 0 {name=l161 sel=0 lab=OUTP}
C {devices/lab_pin.sym} 4520 50 2 0 {name=l162 sel=0 lab=qpm}
C {devices/lab_pin.sym} 4480 20 0 0 {name=l163 sel=0 lab=setb}
C {devices/lab_pin.sym} 4520 20 2 0 {name=l164 sel=0 lab=VSS}
T {as MQPA} 4620 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 220 0 0 {name=MQPD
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
C {devices/lab_pin.sym} 4520 190 2 0 {name=l165 sel=0 lab=qpm}
C {devices/lab_pin.sym} 4520 250 2 0 {name=l166 sel=0 lab=VSS}
C {devices/lab_pin.sym} 4480 220 0 0 {name=l167 sel=0 lab=OUTN}
C {devices/lab_pin.sym} 4520 220 2 0 {name=l168 sel=0 lab=VSS}
T {as MQPA} 4620 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 420 0 0 {name=MQNA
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
C {devices/lab_pin.sym} 4520 390 2 0 {name=l169 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 4520 450 2 0 {name=l170 sel=0 lab=OUTN}
C {devices/lab_pin.sym} 4480 420 0 0 {name=l171 sel=0 lab=rstb}
C {devices/lab_pin.sym} 4520 420 2 0 {name=l172 sel=0 lab=VDDA}
T {NAND latch, OUTN = NAND(rstb, OUTP)} 4620 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 620 0 0 {name=MQNB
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
C {devices/lab_pin.sym} 4520 590 2 0 {name=l173 sel=0 lab=VDDA}
C {devices/lab_pin.sym} 4520 650 2 0 {name=l174 sel=0 lab=OUTN}
C {devices/lab_pin.sym} 4480 620 0 0 {name=l175 sel=0 lab=OUTP}
C {devices/lab_pin.sym} 4520 620 2 0 {name=l176 sel=0 lab=VDDA}
T {as MQNA} 4620 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 820 0 0 {name=MQNC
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
C {devices/lab_pin.sym} 4520 790 2 0 {name=l177 sel=0 lab=OUTN}
C {devices/lab_pin.sym} 4520 850 2 0 {name=l178 sel=0 lab=qnm}
C {devices/lab_pin.sym} 4480 820 0 0 {name=l179 sel=0 lab=rstb}
C {devices/lab_pin.sym} 4520 820 2 0 {name=l180 sel=0 lab=VSS}
T {as MQNA} 4620 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1020 0 0 {name=MQND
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
C {devices/lab_pin.sym} 4520 990 2 0 {name=l181 sel=0 lab=qnm}
C {devices/lab_pin.sym} 4520 1050 2 0 {name=l182 sel=0 lab=VSS}
C {devices/lab_pin.sym} 4480 1020 0 0 {name=l183 sel=0 lab=OUTP}
C {devices/lab_pin.sym} 4520 1020 2 0 {name=l184 sel=0 lab=VSS}
T {as MQNA} 4620 990 0 0 0.25 0.25 {}
