v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {latch_osc.sym} 400 -200 0 0 {name=XDUT}
C {devices/lab_pin.sym} 400 -300 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l3 lab=IREF}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l4 lab=EN}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l5 lab=TRIM[4:0]}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l6 lab=CLK}
C {devices/vsource.sym} 0 -200 0 0 {name=VSUPPLY value="DC \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l8 lab=0}
C {devices/isource.sym} 120 -200 0 0 {name=IREF value="DC \{iref\}"}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l10 lab=IREF}
C {devices/vsource.sym} 0 -40 0 0 {name=VEN value="pwl(0 0 \{ten\} 0 \{ten+1n\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 100 80 0 0 {name=VT4 value="DC \{vdd*(floor(code/16)-2*floor(code/32))\}" savecurrent=false}
C {devices/lab_pin.sym} 100 50 0 0 {name=l13 lab=TRIM[4]}
C {devices/lab_pin.sym} 100 110 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 200 80 0 0 {name=VT3 value="DC \{vdd*(floor(code/8)-2*floor(code/16))\}" savecurrent=false}
C {devices/lab_pin.sym} 200 50 0 0 {name=l15 lab=TRIM[3]}
C {devices/lab_pin.sym} 200 110 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 300 80 0 0 {name=VT2 value="DC \{vdd*(floor(code/4)-2*floor(code/8))\}" savecurrent=false}
C {devices/lab_pin.sym} 300 50 0 0 {name=l17 lab=TRIM[2]}
C {devices/lab_pin.sym} 300 110 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 400 80 0 0 {name=VT1 value="DC \{vdd*(floor(code/2)-2*floor(code/4))\}" savecurrent=false}
C {devices/lab_pin.sym} 400 50 0 0 {name=l19 lab=TRIM[1]}
C {devices/lab_pin.sym} 400 110 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 500 80 0 0 {name=VT0 value="DC \{vdd*(code-2*floor(code/2))\}" savecurrent=false}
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
.param vdd=1.8 iref=2u code=16 ten=10n
.control
* Vectors are made before the first analysis, in the constants plot.
let search_target = 10
.include $ROOT/xschem/spice/search_start.spice
let trim_vdd = 1.8
let trim_temp = 27
let trim_iref = 2u
let meas_vdd = 0
let meas_temp = 0
let run_code = 0
let run_vdd = 0
let run_temp = 0
let run_iref = 0
let run_same = 0
compose iref_ua values 1.9 2.0 2.1
let iref_freq = vector(3) * 0
let iref_k = 0
let code = -1
* RUN CONDITION
op
let meas_vdd = @vsupply[dc]
let meas_temp = v(tsense)
* TRIM AT 27 C, 1.8 V AND 2 UA
alterparam iref = 2u
.include $ROOT/xschem/spice/trim_search.spice
* THE CODE AT EACH REFERENCE CURRENT, AT THE RUN'S OWN SUPPLY AND TEMPERATURE
* clock_run.spice resets the circuit, so each current is set before it.
if best_code >= 0
  let run_code = best_code
  while iref_k < 3
    let run_iref = iref_ua[iref_k] * 1u
    let run_vdd = meas_vdd
    let run_temp = meas_temp
    let run_same = 0
    if abs(run_iref - trim_iref) < 1p
      let run_same = 1
    end
    alterparam iref = $&run_iref
.include $ROOT/xschem/spice/clock_at.spice
    let iref_freq[iref_k] = run_freq
    let iref_k = iref_k + 1
  end
end
* FIGURES
setplot const
if best_code >= 0
  let code = best_code
end
let freq_i1u9_mhz = iref_freq[0]
let freq_i2u0_mhz = iref_freq[1]
let freq_i2u1_mhz = iref_freq[2]
print freq_i1u9_mhz freq_i2u0_mhz freq_i2u1_mhz code
.endc
"}
