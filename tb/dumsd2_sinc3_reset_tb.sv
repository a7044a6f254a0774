// sinc3 decimator reset test

`timescale 1ns / 1ps

module dumsd2_sinc3_reset_tb;

    localparam int RATIO = 64;
    localparam int RUN_BITS = 8 * RATIO;
    localparam int RESET_CYCLES = 3;
    localparam real HALF_PERIOD_NS = 1.0e9 / 64.0e3 / 2.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               bit_in = 1'bx;
    logic signed [19:0] data;
    logic               valid;

    dumsd2_sinc3 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bit_in(bit_in),
        .data  (data),
        .valid (valid)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    int unknown_outputs = 0;
    int strobes = 0;
    logic [15:0] lfsr = 16'hace1;

    function automatic bit unknown();
        return $isunknown(data) || $isunknown(valid);
    endfunction

    task automatic check(input string where);
        if (unknown()) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("  %s: data %b, valid %b", where, data, valid);
        end
        if (valid === 1'b1) strobes++;
    endtask

    // Hold reset with an unknown input, then run a pseudo-random stream
    task automatic reset_and_run(input string name);
        @(negedge clk) begin
            rst_n = 1'b0;
            bit_in = 1'bx;
        end
        for (int n = 0; n < RESET_CYCLES; n++) begin
            @(negedge clk);
            check($sformatf("%s reset cycle %0d", name, n));
        end
        rst_n = 1'b1;
        for (int n = 0; n < RUN_BITS; n++) begin
            bit_in = lfsr[0];
            lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
            @(negedge clk);
            check($sformatf("%s bit %0d", name, n));
        end
    endtask

    initial begin
        int power_up;

        // Confirm that the check sees the power-up state
        #1;
        power_up = unknown();
        $display("unknown_before_reset = %0d", power_up);

        reset_and_run("first");

        // Reset again in the middle of a word
        repeat (RATIO / 2 + 5) begin
            bit_in = 1'b1;
            @(negedge clk);
            check("partial word");
        end
        reset_and_run("second");

        $display("strobes: %0d in %0d bits", strobes, 2 * RUN_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
