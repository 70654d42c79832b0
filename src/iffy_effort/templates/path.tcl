# iffy-effort whole chain in sta: @CELL@ @RELATED@ to @OUTPUT@ at @CORNER@
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@
@CLOCK@

# arrival at the chain output for each input edge and imposed slew
array set out_edge {@EDGES@}
foreach slew {@SLEWS@} {
    set_input_transition $slew [all_inputs]
    foreach edge {rise fall} {
        puts "iffy-path $slew $edge"
        @REPORT@
    }
}
puts "iffy-sta done"
