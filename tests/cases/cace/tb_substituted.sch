v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {latch_osc.sym} 400 -200 0 0 {name=XDUT}
C {devices/vsource.sym} 0 -200 0 0 {name=VSUPPLY value="DC CACE\{vdd\}" savecurrent=false}
C {devices/code_shown.sym} 760 -420 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} 760 -340 0 0 {name=BENCH only_toplevel=true value="
.param vdd=1.8
.control
op
let figure = 1
.endc
"}
