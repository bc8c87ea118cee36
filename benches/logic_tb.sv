// ---------------------------------------------------------------------------
// logic_tb.sv   Gate-level trim register against its reference
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD   = 500.0;
    localparam real SKEW          = 5.0;
    localparam real STROBE        = 250.0;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  SHOWN         = 20;

    logic       trim_clk, trim_sdi, trim_load, trim_rst_n;
    wire        late_clk;
    wire  [3:0] first_code, second_code, model_first_code, model_second_code;
    wire        first_sdo, second_sdo, model_first_sdo, model_second_sdo;

    int  seed = 1729;
    bit  checking = 0;
    int  register_checks = 0, register_mismatches = 0;
    int  chain_checks = 0, chain_mismatches = 0;
    int  directed_checks = 0, directed_mismatches = 0;
    int  unknown_checks = 0, unknown_outputs = 0;
    int  shown = 0;
    real last_edge = 0.0, clock_to_output = 0.0;

    // The second register's clock lags, as a neighbour's can along the
    // chain, by more than a flop's clock-to-output delay.
    assign #(SKEW) late_clk = trim_clk;

    // synthesized chain of two
    trim_register first (
        .trim_clk(trim_clk), .trim_sdi(trim_sdi), .trim_load(trim_load), .trim_rst_n(trim_rst_n),
        .code(first_code), .trim_sdo(first_sdo));
    trim_register second (
        .trim_clk(late_clk), .trim_sdi(first_sdo), .trim_load(trim_load), .trim_rst_n(trim_rst_n),
        .code(second_code), .trim_sdo(second_sdo));

    // reference chain on the undelayed clock
    trim_reference model_first (
        .trim_clk(trim_clk), .trim_sdi(trim_sdi), .trim_load(trim_load), .trim_rst_n(trim_rst_n),
        .code(model_first_code), .trim_sdo(model_first_sdo));
    trim_reference model_second (
        .trim_clk(trim_clk), .trim_sdi(model_first_sdo), .trim_load(trim_load), .trim_rst_n(trim_rst_n),
        .code(model_second_code), .trim_sdo(model_second_sdo));

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic int unknown_bits(input logic [4:0] value);
        int count = 0;
        for (int i = 0; i < 5; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic report(input string what, input logic [4:0] got, input logic [4:0] want);
        if (shown < SHOWN)
            $display("mismatch at %0.1f ns: %s {code, trim_sdo} = %b, expected %b", $realtime, what, got, want);
        shown++;
    endtask

    task automatic check_unknown();
        int count;
        count = unknown_bits({first_code, first_sdo}) + unknown_bits({second_code, second_sdo});
        unknown_checks++;
        unknown_outputs += count;
        if (count > 0 && shown < SHOWN)
            $display("unknown at %0.1f ns: first %b %b, second %b %b", $realtime, first_code, first_sdo, second_code, second_sdo);
    endtask

    task automatic check_model();
        check_unknown();

        register_checks++;
        if ({first_code, first_sdo} !== {model_first_code, model_first_sdo}) begin
            register_mismatches++;
            report("first", {first_code, first_sdo}, {model_first_code, model_first_sdo});
        end

        // A code shifted one place in the second register is the hold race.
        chain_checks++;
        if (second_code !== model_second_code) begin
            chain_mismatches++;
            report("second", {second_code, second_sdo}, {model_second_code, model_second_sdo});
        end
    endtask

    task automatic expect_codes(input logic [3:0] want_first, input logic [3:0] want_second);
        directed_checks++;
        if (first_code !== want_first || second_code !== want_second) begin
            directed_mismatches++;
            if (shown < SHOWN)
                $display("directed at %0.1f ns: codes %h %h, expected %h %h",
                         $realtime, first_code, second_code, want_first, want_second);
            shown++;
        end
    endtask

    // mid-phase strobes
    always @(posedge trim_clk) if (checking) #(STROBE) check_model();
    always @(negedge trim_clk) if (checking) #(STROBE) check_model();

    // clock-to-output delay of the first register
    always @(trim_clk) last_edge = $realtime;
    always @(first_code or first_sdo)
        if (checking && trim_rst_n === 1'b1 && $realtime - last_edge > clock_to_output)
            clock_to_output = $realtime - last_edge;

    // ------------------------------------------------------------------------
    // Tester, changing its inputs on the falling edge
    // ------------------------------------------------------------------------

    task automatic cycle(input logic sdi, input logic load);
        @(negedge trim_clk);
        trim_sdi  = sdi;
        trim_load = load;
    endtask

    task automatic shift_code(input logic [3:0] value);
        for (int i = 3; i >= 0; i--)
            cycle(value[i], 1'b0);
    endtask

    task automatic load_code();
        cycle(1'b0, 1'b1);
        cycle(1'b0, 1'b0);
    endtask

    task automatic pulse_reset();
        cycle(1'b0, 1'b0);
        #(HALF_PERIOD / 5) trim_rst_n = 1'b0;
        @(negedge trim_clk);
        #(HALF_PERIOD / 5) trim_rst_n = 1'b1;
    endtask

    initial begin
        int bits;

        // reset from unknown inputs
        {trim_clk, trim_sdi, trim_load, trim_rst_n} = 4'bxxxx;
        #(2 * HALF_PERIOD);
        trim_rst_n = 1'b0;
        {trim_clk, trim_sdi, trim_load} = 3'b000;
        #(HALF_PERIOD);
        check_unknown();
        trim_rst_n = 1'b1;
        #(STROBE);
        check_unknown();
        expect_codes(4'd8, 4'd8);
        checking = 1;
        #(HALF_PERIOD - STROBE);
        fork
            forever #(HALF_PERIOD) trim_clk = ~trim_clk;
        join_none

        // every code through the chain of two
        for (int upper = 0; upper < 16; upper++)
            for (int lower = 0; lower < 16; lower++) begin
                shift_code(lower[3:0]);
                shift_code(upper[3:0]);
                load_code();
                expect_codes(upper[3:0], lower[3:0]);
            end

        // load held high keeps the shift register
        shift_code(4'b1001);
        repeat (3) cycle(1'b1, 1'b1);
        cycle(1'b1, 1'b0);
        load_code();
        expect_codes(4'b0011, 4'b1101);

        // reset in the middle of a code
        shift_code(4'b0110);
        cycle(1'b1, 1'b0);
        pulse_reset();
        expect_codes(4'd8, 4'd8);
        load_code();
        expect_codes(4'd0, 4'd0);

        // fixed-seed random shift, load and reset
        repeat (RANDOM_CYCLES) begin
            bits = $random(seed);
            if (bits[9:4] == 0)
                pulse_reset();
            else
                cycle(bits[0], bits[3:1] == 0);
        end

        cycle(1'b0, 1'b0);
        cycle(1'b0, 1'b0);
        checking = 0;
        $display("summary register_checks = %0d", register_checks);
        $display("summary register_mismatches = %0d", register_mismatches);
        $display("summary chain_checks = %0d", chain_checks);
        $display("summary chain_mismatches = %0d", chain_mismatches);
        $display("summary directed_checks = %0d", directed_checks);
        $display("summary directed_mismatches = %0d", directed_mismatches);
        $display("summary unknown_checks = %0d", unknown_checks);
        $display("summary unknown_outputs = %0d", unknown_outputs);
        $display("summary skew_ns = %.3f", SKEW);
        $display("summary clock_to_output_ns = %.3f", clock_to_output);
        $display("summary end");
        $finish;
    end

endmodule
