# iffy-effort chain bench: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@
@CLOCK@

# delay calculation of every stage arc at every imposed input slew
foreach slew {@SLEWS@} {
    set_input_transition $slew [all_inputs]
    foreach {instance from to} {@STAGES@} {
        puts "iffy-dcalc $slew $instance"
        report_dcalc -from $instance/$from -to $instance/$to -digits 6
    }
}

# One deck per chain. A -through in the path arguments crashes sta 3.1.0, so
# paths are named by their ports alone.
foreach {from to file} {@PATHS@} {
    write_path_spice -path_args [list -from $from -to $to -unconstrained] -spice_file $file \
        -lib_subckt_file @STUBS@ -model_file @MODEL@ -power @POWER@ -ground @GROUND@ \
        -simulator ngspice
}
puts "iffy-sta done"
