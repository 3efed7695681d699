v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=CACE only_toplevel=true value="
* CACE wrapper of the project's bench xschem/tb_iref.sch (build/netlist/tb_iref.spice).
* The bench steps IREF itself (1.9, 2.0, 2.1 uA) and trims at 2 uA.
.lib CACE\{root\}/cace/templates/corner.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/netlist/tb_iref.spice
.param vdd=CACE\{vdd\}
.temp CACE\{temperature\}
.control
setplot const
let cace_f1 = freq_i1u9_mhz * 1e6
let cace_f2 = freq_i2u0_mhz * 1e6
let cace_f3 = freq_i2u1_mhz * 1e6
echo $&cace_f1 $&cace_f2 $&cace_f3 $&code > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
