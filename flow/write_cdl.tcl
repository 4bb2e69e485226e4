# ---------------------------------------------------------------------------
# write_cdl.tcl  Controller netlist as kit cells for ngspice
# ---------------------------------------------------------------------------
set platform $::env(FLOW_HOME)/platforms/sky130hd
set kit_cdl  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design ctrl

# supply pins of every cell
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$} -power
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$} -ground
global_connect

# supplies as ports of the subcircuit
set block [ord::get_db_block]
foreach name {VDD VSS} {
    odb::dbBTerm_create [$block findNet $name] $name
}

write_cdl -masters $kit_cdl $::env(OUT)
exit
