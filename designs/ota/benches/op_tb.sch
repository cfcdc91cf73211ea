v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* op_tb.sch  OTA supply current as a follower, schematic form
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Same circuit as the op bench. The deck that runs it defines vdd, the models and the ota subcircuit.} 0 -560 0 0 0.3 0.3 {}
N 360 -300 340 -300 {lab=OUT}
N 340 -300 340 -400 {lab=OUT}
N 340 -400 560 -400 {lab=OUT}
N 560 -400 560 -300 {lab=OUT}
N 520 -300 560 -300 {lab=OUT}
N 560 -300 640 -300 {lab=OUT}
C {ota.sym} 440 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 360 -320 0 0 {name=p1 lab=INP}
C {devices/lab_pin.sym} 360 -280 0 0 {name=p2 lab=IBIAS}
C {devices/lab_pin.sym} 440 -360 1 1 {name=p3 lab=VDD}
C {devices/gnd.sym} 440 -240 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 640 -300 2 0 {name=p8 lab=OUT}
C {devices/capa.sym} 640 -270 0 0 {name=cload value=5p}
C {devices/gnd.sym} 640 -240 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 0 -300 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 -330 1 1 {name=p4 lab=VDD}
C {devices/gnd.sym} 0 -270 0 0 {name=l3 lab=GND}
C {devices/isource.sym} 100 -300 0 0 {name=ireference value="dc 2u"}
C {devices/lab_pin.sym} 100 -330 1 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 100 -270 3 0 {name=p6 lab=IBIAS}
C {devices/vsource.sym} 200 -300 0 0 {name=vinput value="dc 0.6" savecurrent=false}
C {devices/lab_pin.sym} 200 -330 1 1 {name=p7 lab=INP}
C {devices/gnd.sym} 200 -270 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} 0 -500 0 0 {name=CONTROL only_toplevel=true
value=".control
set num_threads=1
op
let idd_ua = -i(vsupply)*1e6
print idd_ua
.endc"}
