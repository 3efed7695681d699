v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=CACE only_toplevel=true value="
* CACE wrapper of the project's bench xschem/tb_lowv.sch (build/netlist/tb_lowv.spice).
* Untested: row e runs at ss, which stops at the corner guard. The mismatch
* models and the seed are set as the sign-off tool sets them.
.lib CACE\{root\}/cace/templates/corner.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/netlist/tb_lowv.spice
.param vdd=CACE\{vdd\} MC_MM_SWITCH=1
.temp CACE\{temperature\}
.option seed=CACE\{iterations\}
.control
setplot const
let cace_error = error_1v8_pct / 100
echo $&trimmed_ok $&freq_mhz $&code $&cace_error $&code_1v8 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
