v {xschem version=3.4.7 file_version=1.2
* one ls18to33_c1p2 with a net on each pin
}
G {}
K {}
V {}
S {}
E {}
N -40 -80 -40 -120 {lab=vddl_net}
N 40 -80 40 -120 {lab=vddh_net}
N 0 80 0 120 {lab=vss_net}
C {ls18to33_c1p2.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in_net}
C {opin.sym} 100 0 0 0 {name=p2 lab=out_net}
C {iopin.sym} -40 -120 0 1 {name=p3 lab=vddl_net}
C {iopin.sym} 40 -120 0 0 {name=p4 lab=vddh_net}
C {iopin.sym} 0 120 0 0 {name=p5 lab=vss_net}
