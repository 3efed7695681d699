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
let meas_vdd = 0
let meas_temp = 0
let sweep_code = 0
let sweep_freq = vector(32) * 0
let run_code = 0
let run_vdd = 0
let run_temp = 0
* RUN CONDITION
op
let meas_vdd = @vsupply[dc]
let meas_temp = v(tsense)
* EVERY CODE AT THE RUN'S OWN SUPPLY AND TEMPERATURE
while sweep_code < 32
  let run_code = sweep_code
  let run_vdd = meas_vdd
  let run_temp = meas_temp
.include $ROOT/xschem/spice/clock_run.spice
  let sweep_freq[sweep_code] = run_freq
  let sweep_code = sweep_code + 1
end
* FIGURES
setplot const
let freq_c00_mhz = sweep_freq[0]
let freq_c01_mhz = sweep_freq[1]
let freq_c02_mhz = sweep_freq[2]
let freq_c03_mhz = sweep_freq[3]
let freq_c04_mhz = sweep_freq[4]
let freq_c05_mhz = sweep_freq[5]
let freq_c06_mhz = sweep_freq[6]
let freq_c07_mhz = sweep_freq[7]
let freq_c08_mhz = sweep_freq[8]
let freq_c09_mhz = sweep_freq[9]
let freq_c10_mhz = sweep_freq[10]
let freq_c11_mhz = sweep_freq[11]
let freq_c12_mhz = sweep_freq[12]
let freq_c13_mhz = sweep_freq[13]
let freq_c14_mhz = sweep_freq[14]
let freq_c15_mhz = sweep_freq[15]
let freq_c16_mhz = sweep_freq[16]
let freq_c17_mhz = sweep_freq[17]
let freq_c18_mhz = sweep_freq[18]
let freq_c19_mhz = sweep_freq[19]
let freq_c20_mhz = sweep_freq[20]
let freq_c21_mhz = sweep_freq[21]
let freq_c22_mhz = sweep_freq[22]
let freq_c23_mhz = sweep_freq[23]
let freq_c24_mhz = sweep_freq[24]
let freq_c25_mhz = sweep_freq[25]
let freq_c26_mhz = sweep_freq[26]
let freq_c27_mhz = sweep_freq[27]
let freq_c28_mhz = sweep_freq[28]
let freq_c29_mhz = sweep_freq[29]
let freq_c30_mhz = sweep_freq[30]
let freq_c31_mhz = sweep_freq[31]
print freq_c00_mhz freq_c01_mhz freq_c02_mhz freq_c03_mhz freq_c04_mhz freq_c05_mhz freq_c06_mhz freq_c07_mhz freq_c08_mhz freq_c09_mhz freq_c10_mhz freq_c11_mhz freq_c12_mhz freq_c13_mhz freq_c14_mhz freq_c15_mhz freq_c16_mhz freq_c17_mhz freq_c18_mhz freq_c19_mhz freq_c20_mhz freq_c21_mhz freq_c22_mhz freq_c23_mhz freq_c24_mhz freq_c25_mhz freq_c26_mhz freq_c27_mhz freq_c28_mhz freq_c29_mhz freq_c30_mhz freq_c31_mhz
.endc
"}
