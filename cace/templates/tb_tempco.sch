v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=CACE only_toplevel=true value="
* CACE wrapper of the project's bench xschem/tb_tempco.sch (build/netlist/tb_tempco.spice).
* The bench sets its own temperatures and trims at 27 C.
.lib CACE\{root\}/cace/templates/corner.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/netlist/tb_tempco.spice
.param vdd=CACE\{vdd\}
.control
setplot const
let cace_tc = tc_ppm * 1e-6
echo $&cace_tc $&code > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
