// ---------------------------------------------------------------------------
// trim_reference.sv   Behavioural reference of the trim register
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reference (
    input  logic       trim_clk,
    input  logic       trim_sdi,
    input  logic       trim_load,
    input  logic       trim_rst_n,
    output logic [3:0] code,
    output logic       trim_sdo
);

    logic [3:0] chain;

    // rising edge: load or shift
    always @(posedge trim_clk or negedge trim_rst_n) begin
        if (trim_rst_n !== 1'b1) begin
            chain = 4'b0000;
            code  = 4'b1000;
        end else if (trim_load)
            code = chain;
        else
            chain = {chain[2:0], trim_sdi};
    end

    // falling edge: last bit out
    always @(negedge trim_clk or negedge trim_rst_n)
        trim_sdo = (trim_rst_n === 1'b1) ? chain[3] : 1'b0;

endmodule
