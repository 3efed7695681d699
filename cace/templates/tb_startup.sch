v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=CACE only_toplevel=true value="
* CACE wrapper of the project's bench xschem/tb_startup.sch (build/netlist/tb_startup.spice).
* Code 16, no search; the bench runs its three cases.
.lib CACE\{root\}/cace/templates/corner.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/netlist/tb_startup.spice
.param vdd=CACE\{vdd\}
.temp CACE\{temperature\}
.control
setplot const
let cace_startup = startup_us * 1e-6
echo $&cace_startup $&powerup_ok $&release_ok > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
