v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=CACE only_toplevel=true value="
* CACE wrapper of the project's clock bench (xschem/tb_clock.sch, netlisted by
* make netlist). CACE's netlist of latch_osc goes first: ngspice keeps the
* first definition of a subcircuit and ignores the bench's own copy.
.lib CACE\{root\}/cace/templates/corner.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/netlist/tb_clock.spice
.param vdd=CACE\{vdd\} iref=CACE\{iref\}
.temp CACE\{temperature\}
.control
setplot const
let cace_freq = freq_mhz * 1e6
let cace_duty = duty_pct / 100
let cace_idd = idd_ua * 1e-6
echo $&cace_freq $&cace_duty $&cace_idd $&code > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
