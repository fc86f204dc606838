module cal_engine_cosim (
    input  logic [2:0] digital_in,
    output logic [7:0] digital_out
);

    // d_cosim takes each vector from its top bit down, so the pin lists are
    // [clk rst_n comp] and [trim5 .. trim0 cal done]
    cal_engine engine (
        .clk   (digital_in[2]),
        .rst_n (digital_in[1]),
        .comp  (digital_in[0]),
        .trim  (digital_out[7:2]),
        .cal   (digital_out[1]),
        .done  (digital_out[0])
    );

endmodule
