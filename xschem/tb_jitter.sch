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
C {bias_trim.sym} 1200 -200 0 0 {name=XJB}
C {devices/lab_pin.sym} 1200 -340 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l31 lab=0}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l32 lab=JIREF}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l33 lab=JPB}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l34 lab=JCS}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l35 lab=TRIM[4]}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l36 lab=TRIM[3]}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l37 lab=TRIM[2]}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l38 lab=TRIM[1]}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l39 lab=TRIM[0]}
C {devices/isource.sym} 1000 -360 0 0 {name=IJREF value="DC \{iref\} AC 1"}
C {devices/lab_pin.sym} 1000 -390 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l41 lab=JIREF}
C {devices/vsource.sym} 1400 -200 0 0 {name=VJCS value="DC \{vjcs\}" savecurrent=false}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l42 lab=JCS}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l43 lab=0}
C {devices/ccvs.sym} 1500 -200 0 0 {name=HJS vnam=VJCS value=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l44 lab=JIS}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l45 lab=0}
C {devices/vsource.sym} 1600 -200 0 0 {name=VJG value="DC \{vjg\} AC 1" savecurrent=false}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l46 lab=JG}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l47 lab=0}
C {devices/code_shown.sym} 760 -340 0 0 {name=BENCH only_toplevel=true value="
.param vdd=1.8 iref=2u code=16 ten=10n vjcs=0.9 vjg=0.6
.param jit_g_floor=0 jit_g_chain=0 jit_c_chain=1n jit_g_gate=0
.control
* Squirl runs this bench (squirl jitter): it puts the noise sample sources
* into latch_osc and osc_core, sets jit_nt and jit_samples_end, and copies
* M4 and MPB of osc_core between JB, JG and JPB, so the bench does not run
* from xschem alone. jitter_gain 0 keeps the sources silent.
set numdgt = 10
* Vectors are made before the first analysis, in the constants plot.
let jitter_periods = 200
let jitter_code = -1
let jit_nt = 1n
let jit_samples_end = 0
let jitter_gain = 1
let search_target = 10
.include $ROOT/xschem/spice/search_start.spice
let trim_vdd = 1.8
let trim_temp = 27
let best_code = -1
let code = -1
let freq_mhz = 0
let jitter_count = 0
let jit_vmid = trim_vdd / 2
let jit_vcs = 0
let jit_van = 0
let jit_vtrip = 0
let jit_ic = 0
let jit_f_floor = 0
let jit_f_low = 0
let s_floor = 0
let s_low = 0
let s_chain = 0
let s_gate = 0
let jit_frac = 0
let jit_frac_prev = 1
let jit_fc = 0
let g_floor = 0
let g_chain = 0
let g_gate = 0
let c_chain = 1n
let jit_stop = 0
let jit_k = 0
let jit_r = 0
let jit_s = 0
* TRIM AT 27 C AND 1.8 V, OR THE GIVEN CODE
if jitter_code lt 0
.include $ROOT/xschem/spice/trim_search.spice
else
  let best_code = jitter_code
end
setplot const
let run_code = best_code
let run_vdd = trim_vdd
let run_temp = trim_temp
.include $ROOT/xschem/spice/clock_run.spice
* RAMP AT THE TRIP POINT
* B falls when the ramp on AN trips M4; CS and AN are read at that instant.
meas tran jit_tb when v(xdut.b)=$&jit_vmid fall=3
meas tran jit_vcs_tb find v(xdut.cs) at=$&jit_tb
meas tran jit_van_tb find v(xdut.an) at=$&jit_tb
let jit_vcs = jit_vcs_tb
let jit_van = jit_van_tb
* CHARGING SOURCE NOISE
* The copy of bias_trim drives JCS, held at the ramp's CS voltage, and HJS
* turns its output current into v(jis) at 1 V per A.
alter vjcs dc = $&jit_vcs
* COMPARISON DEVICE NOISE
* Static trip point of the copied M4 against its pull-up: B at half the supply.
dc vjg 0.2 1.2 1m
meas dc jit_vtrip_dc when v(jb)=$&jit_vmid
let jit_vtrip = jit_vtrip_dc
alter vjg dc = $&jit_vtrip
op
let jit_ic = abs(i(vjcs))
* Ten points a decade from 10 kHz: index 15 is 316 kHz, below the mirror
* pole, and index 35 is 31.6 MHz, where the density is white.
* noise leaves its integrated plot current; the spectra are in the plot
* before it.
noise v(jis) ijref dec 10 10k 1g
setplot previous
let jit_f_low = frequency[15]
let jit_f_floor = frequency[35]
let s_low = onoise_spectrum[15]^2
let s_floor = onoise_spectrum[35]^2
let s_chain = s_low - s_floor
* The chain's part falls to half of its low value at the corner jit_fc,
* interpolated on the log frequency axis.
let jit_k = 16
while jit_k le 35
  let jit_frac = (onoise_spectrum[$&jit_k]^2 - s_floor) / s_chain
  if jit_fc = 0
    if jit_frac le 0.5
      let jit_fc = 10^(4 + (jit_k - 1 + (jit_frac_prev - 0.5) / (jit_frac_prev - jit_frac)) / 10)
    end
  end
  let jit_frac_prev = jit_frac
  let jit_k = jit_k + 1
end
noise v(jb) vjg dec 10 10k 1g
setplot previous
let s_gate = inoise_spectrum[35]^2
* NOISE SOURCES
* Unit gaussian samples every NT, linear in between, have the one-sided
* density 2 NT below 1/(2 NT), so a gain sqrt(S / (2 NT)) gives the density
* S, as trnoise's amplitude NA. The chain's samples pass one pole at jit_fc
* (1 ohm and c_chain), so its density falls as the .noise curve does.
setplot const
if jit_fc gt 0
  let g_chain = jitter_gain * sqrt(s_chain / (2 * jit_nt))
  let c_chain = 1 / (2 * pi * jit_fc)
end
let g_floor = jitter_gain * sqrt(s_floor / (2 * jit_nt))
let g_gate = jitter_gain * sqrt(s_gate / (2 * jit_nt))
alterparam jit_g_floor = $&g_floor
alterparam jit_g_chain = $&g_chain
alterparam jit_c_chain = $&c_chain
alterparam jit_g_gate = $&g_gate
reset
* PERIODS
* From the second CLK rising edge, as the clock bench counts.
let jit_stop = 20n + (jitter_periods + 3) * run_period * 1.1
* A 0.1 ns step: with 0.2 ns the noise-free clock showed 13 ps rms of period
* jitter of its own, with 0.1 ns 3.7 ps (40 periods at tt).
tran 0.1n $&jit_stop
* Each period is one trig-targ measure: its figure keeps seven digits of
* the period itself, where an edge time 20 us into the run would keep
* only tens of picoseconds.
let jit_k = 1
while jit_k le jitter_periods
  let jit_r = jit_k + 1
  let jit_s = jit_k + 2
  meas tran jitter_period_$&jit_k trig v(clk) val=$&jit_vmid rise=$&jit_r targ v(clk) val=$&jit_vmid rise=$&jit_s
  let jit_k = jit_k + 1
end
setplot const
let jitter_count = jitter_periods
let code = best_code
let freq_mhz = run_freq
print code freq_mhz jitter_count jit_vcs jit_van jit_vtrip jit_ic
print jit_f_low jit_f_floor s_low s_floor s_chain s_gate jit_fc
print jit_nt g_floor g_chain g_gate jit_stop jit_samples_end
.endc
"}
