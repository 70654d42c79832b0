# iffy-effort whole chain in sta: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@

# arrival at the chain output for each input edge and imposed slew
foreach slew {@SLEWS@} {
    set_input_transition $slew [all_inputs]
    foreach edge {rise fall} {
        puts "iffy-path $slew $edge"
        report_checks -${edge}_from [get_ports @FROM@] -to [get_ports @TO@] -unconstrained -digits 6
    }
}
puts "iffy-sta done"
