v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCIRA bottom-plate driver} 300 -480 0 0 0.4 0.4 {}
T {W=3 x m: the MSB plate (m=8) returns to VREF within 0.25 LSB in 15 ns at slow_cold} 470 -350 0 0 0.2 0.2 {}
T {W=0.42 x m: at full VDDD gate drive the plate falls well inside 15 ns at every corner} 470 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} 340 -260 0 0 {name=p1 lab=D}
C {devices/opin.sym} 460 -260 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 420 -400 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} 420 -120 0 0 {name=p4 lab=VSS}
N 340 -260 380 -260 {lab=D}
N 380 -320 380 -200 {lab=D}
N 420 -290 420 -230 {lab=B}
N 420 -260 460 -260 {lab=B}
N 420 -400 420 -350 {lab=VREF}
N 420 -170 420 -120 {lab=VSS}
C {devices/lab_pin.sym} 420 -320 2 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=M1
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2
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
