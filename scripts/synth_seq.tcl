yosys -import

set stdcell_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $stdcell_dir/spice/sg13g2_stdcell.spice
set netlist build/idac_seq.spice

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir build

# SYNTHESIS
read_liberty -lib $liberty
read_slang rtl/idac_seq.sv --top idac_seq
synth -top idac_seq -flatten
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# Each CODE bit leaves through a buffer. CODE[5] is D[5] in every state, and write_spice would
# otherwise join the two ports by a voltage source.
insbuf -buf sg13g2_buf_1 A X w:CODE

# Internal nets are split and renamed so that write_spice joins no aliases by voltage sources.
splitnets
yosys rename -hide w:* x:* %d
opt_clean -purge
check -assert
stat -liberty $liberty

# CELL PIN ORDER
# write_spice lists a cell's pins in the order of its module, so each kit cell is declared
# here with the signal pins of its .subckt line. VDD and VSS are appended below.
set stubs build/sg13g2_stdcell_stubs.v
set source [open $cell_spice r]
set target [open $stubs w]
while {[gets $source line] >= 0} {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} { continue }
    set signal_pins {}
    foreach pin $pins {
        if {$pin ne "VDD" && $pin ne "VSS"} { lappend signal_pins $pin }
    }
    if {[lrange $pins end-1 end] ne {VDD VSS}} { error "$cell does not end in VDD VSS" }
    puts $target "(* blackbox *) module $cell ([join $signal_pins {, }]);"
    foreach pin $signal_pins { puts $target "  inout $pin;" }
    puts $target "endmodule"
}
close $source
close $target
delete =sg13g2_*
read_verilog -lib $stubs

# SPICE NETLIST
write_spice -big_endian -nc_prefix nc_ build/idac_seq_raw.spice

# PORTS AND SUPPLIES
# Bus bits lose their dots and numbered nets get a prefix, because a net named 0 would be ground.
# Every instance gets VDD VSS ahead of its cell name, and the ports get the order used by idac_top.
set ports {CLK PD D5 D4 D3 D2 D1 D0 BIAS_EN CLAMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS}
set source [open build/idac_seq_raw.spice r]
set target [open $netlist w]
puts $target ".subckt idac_seq $ports"
set instances 0
while {[gets $source line] >= 0} {
    if {[regexp {^\*} $line] || [string trim $line] eq ""} { continue }
    if {![regexp {^X} $line]} { error "write_spice emitted a non-cell line: $line" }
    set words {}
    foreach word [lrange $line 0 end-1] {
        regsub {^(D|CODE)\.([0-9])$} $word {\1\2} word
        regsub {^([0-9]+)$} $word {net\1} word
        lappend words $word
    }
    puts $target "[join $words] VDD VSS [lindex $line end]"
    foreach word $words { set used($word) 1 }
    incr instances
}
puts $target ".ends"
close $source
close $target

foreach port [lrange $ports 0 end-2] {
    if {![info exists used($port)]} { error "port $port reaches no cell" }
}
puts "wrote $netlist with $instances cells"
