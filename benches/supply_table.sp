supply_table: whole macro as in regulation, each block's supply pins through a 0 V ammeter
* The probed top is written by benches/supply_probe.py (make supply-table) from cells/enkshapedpump.spice,
* under the top's own name, so that regulation's circuit places it.
.include build/supply_table/enkshapedpump_probed.spice
.include benches/tb_parts.spice
.param iload=100u

.include benches/regulation_circuit.spice

.save v(vout) v(vdd) i(vdd) i(vload)

.control
set filetype=binary
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 24.1u 0 200p
write supply_table.raw
rusage time
.endc
.end
