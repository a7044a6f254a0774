// dumsd2 sinc3 decimator

module dumsd2_sinc3 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    output logic signed [19:0] data,
    output logic               valid
);

    localparam int WIDTH = 20;

    logic        [5:0]       phase;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] sum1, sum2, sum3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;

    // Map the bit to +1 or -1
    logic signed [WIDTH-1:0] step;
    assign step = bit_in ? WIDTH'(1) : -WIDTH'(1);

    // Integrate at the bit rate
    // The sums are taken before the registers, so that the word of each
    // group includes its own last bit. Every register wraps modulo 2^20,
    // which the combs undo exactly because the output fits in 20 bits.
    assign sum1 = integrator1 + step;
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    // Differentiate at the output rate
    assign comb1 = sum3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase       <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            phase       <= phase + 6'd1;
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            valid       <= (phase == 6'd63);

            // Decimate by 64
            if (phase == 6'd63) begin
                delay1 <= sum3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
