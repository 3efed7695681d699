v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fixed trim code 16, no trim search.
Power-up only: the supply ramps from 0 over tramp = 1 us,
with IREF, the trim inputs and EN following it.
VEN drops EN below VDD by vdd until ten, so EN follows the supply.
Run at ss and sf, -40 C, 1.62 V, one mismatch sample a run.} 760 -640 0 0 0.3 0.3 {}
C {latch_osc.sym} 400 -200 0 0 {name=XDUT}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l4 lab=EN}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l5 lab=TRIM[4:0]}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l6 lab=CLK}
C {devices/vsource.sym} 0 -200 0 0 {name=VSUPPLY value="pwl(0 \{vdd*vfrom\} \{tramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l8 lab=0}
C {devices/isource.sym} 120 -200 0 0 {name=IREF value="pwl(0 \{iref*vfrom\} \{tramp\} \{iref\})"}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l10 lab=IREF}
C {devices/vsource.sym} 0 -40 0 0 {name=VEN value="pwl(0 \{vdd*(1-enfrom)\} \{ten\} \{vdd*(1-enfrom)\} \{ten+1n\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l12 lab=EN}
C {devices/vsource.sym} 100 80 0 0 {name=VT4 value="pwl(0 \{vdd*bit4*vfrom\} \{tramp\} \{vdd*bit4\})" savecurrent=false}
C {devices/lab_pin.sym} 100 50 0 0 {name=l13 lab=TRIM[4]}
C {devices/lab_pin.sym} 100 110 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 200 80 0 0 {name=VT3 value="pwl(0 \{vdd*bit3*vfrom\} \{tramp\} \{vdd*bit3\})" savecurrent=false}
C {devices/lab_pin.sym} 200 50 0 0 {name=l15 lab=TRIM[3]}
C {devices/lab_pin.sym} 200 110 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 300 80 0 0 {name=VT2 value="pwl(0 \{vdd*bit2*vfrom\} \{tramp\} \{vdd*bit2\})" savecurrent=false}
C {devices/lab_pin.sym} 300 50 0 0 {name=l17 lab=TRIM[2]}
C {devices/lab_pin.sym} 300 110 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 400 80 0 0 {name=VT1 value="pwl(0 \{vdd*bit1*vfrom\} \{tramp\} \{vdd*bit1\})" savecurrent=false}
C {devices/lab_pin.sym} 400 50 0 0 {name=l19 lab=TRIM[1]}
C {devices/lab_pin.sym} 400 110 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 500 80 0 0 {name=VT0 value="pwl(0 \{vdd*bit0*vfrom\} \{tramp\} \{vdd*bit0\})" savecurrent=false}
C {devices/lab_pin.sym} 500 50 0 0 {name=l21 lab=TRIM[0]}
C {devices/lab_pin.sym} 500 110 0 0 {name=l22 lab=0}
C {devices/capa.sym} 600 -170 0 0 {name=CLOAD value=50f m=1}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 600 -140 0 1 {name=l24 lab=0}
C {devices/code_shown.sym} 760 -420 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/bsource.sym} 240 -40 0 0 {name=BTEMP VAR=V FUNC=temper m=1}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l25 lab=TSENSE}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l26 lab=0}
C {devices/code_shown.sym} 760 -340 0 0 {name=BENCH only_toplevel=true value="
.param vdd=1.8 iref=2u code=16
.param bit4=\{floor(code/16)-2*floor(code/32)\} bit3=\{floor(code/8)-2*floor(code/16)\}
.param bit2=\{floor(code/4)-2*floor(code/8)\} bit1=\{floor(code/2)-2*floor(code/4)\}
.param bit0=\{code-2*floor(code/2)\}
* The sources carry no DC value, because ngspice 45 would start each
* transient from it in place of the first point of the ramp.
* The operating point reads the run's supply at vfrom=1, and the power-up
* run then sets vfrom=0 and enfrom=1.
.param vfrom=1 enfrom=0 force=0 ten=20n tramp=1u
.ic v(xdut.a)=0 v(xdut.b)=\{vdd*vfrom*(1-force)\}
+ v(xdut.an)=\{vdd*vfrom*force\} v(xdut.bn)=\{vdd*vfrom*force\}
.control
* Vectors are made before the first analysis, in the constants plot.
let run_vdd = 0
let run_temp = 0
* RUN CONDITION
op
let run_vdd = v(vdd)
let run_temp = v(tsense)
.include $ROOT/xschem/spice/cold_start.spice
print start_ok clk_edges hold_end_v r_end_v cs_low_v
.endc
"}
