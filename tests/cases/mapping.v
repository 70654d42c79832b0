// ----------------------------------------------------------------------
// mapping.v  Inverter, buffer and isolation paths for Yosys
// ----------------------------------------------------------------------
module mapping (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire sleep,
    input  wire sleep_b,
    output wire y_inv,
    output wire y_buf,
    output wire y_clamp_high,
    output wire y_clamp_low,
    output wire y_source
);

    assign y_inv        = ~a;
    assign y_buf        = b;
    assign y_clamp_high = a | sleep;
    assign y_clamp_low  = sleep_b & b;
    assign y_source     = c & ~sleep;

endmodule
