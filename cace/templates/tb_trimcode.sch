v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=CACE only_toplevel=true value="
* CACE wrapper of the project's bench xschem/tb_trimcode.sch (build/netlist/tb_trimcode.spice).
* The bench runs every code; one row per code (code, frequency in Hz).
.lib CACE\{root\}/cace/templates/corner.lib CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/netlist/tb_trimcode.spice
.param vdd=CACE\{vdd\}
.temp CACE\{temperature\}
.control
setplot const
let cace_i = 0
while cace_i < 32
  let cace_f = sweep_freq[cace_i] * 1e6
  echo $&cace_i $&cace_f >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let cace_i = cace_i + 1
end
.endc
"}
