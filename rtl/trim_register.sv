// ---------------------------------------------------------------------------
// trim_register.sv   Trim shift register and code latch
// ---------------------------------------------------------------------------
module trim_register (
    input  logic       trim_clk,
    input  logic       trim_sdi,
    input  logic       trim_load,
    input  logic       trim_rst_n,
    output logic [3:0] code,
    output logic       trim_sdo
);

    logic [3:0] shift;
    logic       launch;

    // The shift register holds while trim_load is high, so the load edge
    // leaves the chain's contents in place for read-back through trim_sdo.
    always_ff @(posedge trim_clk or negedge trim_rst_n)
        if (!trim_rst_n)
            shift <= 4'd0;
        else if (!trim_load)
            shift <= {shift[2:0], trim_sdi};

    always_ff @(posedge trim_clk or negedge trim_rst_n)
        if (!trim_rst_n)
            code <= 4'd8;
        else if (trim_load)
            code <= shift;

    // Launch the last bit on the falling edge, so that a neighbour whose clock
    // lags by up to half a period still samples the bit of the previous edge.
    always_ff @(negedge trim_clk or negedge trim_rst_n)
        if (!trim_rst_n)
            launch <= 1'b0;
        else
            launch <= shift[3];

    assign trim_sdo = launch;

endmodule
