module sinc3 (
    input  logic        CLK,
    input  logic        RST,
    input  logic        OSR_SEL,
    input  logic        BIT,
    output logic [23:0] DOUT,
    output logic        DRDY
);

    // OSR_SEL = 0: 8 kS/s, 256^3 = 2^24 scaled down by one bit
    localparam int RATIO_SLOW = 256;
    localparam int SHIFT_SLOW = 1;

    // OSR_SEL = 1: 32 kS/s, 64^3 = 2^18 scaled up by five bits
    localparam int RATIO_FAST = 64;
    localparam int SHIFT_FAST = 5;

    // A full window of ones at OSR 256 sums to +2^24, which a 25-bit register reads as -2^24.
    localparam int WIDTH = 26;
    localparam int HELD_BACK = 3;
    localparam logic signed [WIDTH-1:0] CODE_MAX = 2 ** 23 - 1;
    localparam logic signed [WIDTH-1:0] CODE_MIN = -(2 ** 23);

    logic                    bit_q;
    logic                    reset_q;
    logic                    preset_q;
    logic                    osr_q;
    logic [7:0]              count;
    logic [7:0]              last;
    logic [1:0]              filled;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] sum1, sum2, sum3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH-1:0] diff1, diff2, diff3;
    logic signed [WIDTH-1:0] scaled;
    logic [23:0]             word;
    logic                    restart;
    logic                    word_end;

    // BIT and RST are sampled at CLK fall, the edge at which the modulator samples RST, so
    // reset_q follows the modulator's internal reset. The bit read at a fall was latched at the
    // rise before it, under reset_q of the previous fall, so preset_q marks the latch's preset.
    // The bit read at the fall that first samples RST high is still a decision and is counted.
    always_ff @(negedge CLK) begin
        bit_q <= BIT;
        reset_q <= RST;
        preset_q <= reset_q;
    end

    // ratio and scale
    always_comb begin
        if (osr_q) begin
            last = 8'(RATIO_FAST - 1);
            scaled = diff3 <<< SHIFT_FAST;
        end else begin
            last = 8'(RATIO_SLOW - 1);
            scaled = diff3 >>> SHIFT_SLOW;
        end
    end

    assign restart = OSR_SEL != osr_q;
    assign word_end = count == last;

    // integrators, wrapping
    assign sum1 = integrator1 + (bit_q ? WIDTH'(1) : -WIDTH'(1));
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    // The combs take the integrators' next values, so a word is registered at the edge that takes
    // its last bit. A later edge could already see a reset or a new OSR_SEL and drop it.
    assign diff1 = sum3 - comb1;
    assign diff2 = diff1 - comb2;
    assign diff3 = diff2 - comb3;

    // saturation
    assign word = scaled > CODE_MAX ? CODE_MAX[23:0]
                : scaled < CODE_MIN ? CODE_MIN[23:0]
                : scaled[23:0];

    // Everything below runs at CLK rise, half a period after bit_q and preset_q are read, and
    // samples OSR_SEL of the same cycle.
    always_ff @(posedge CLK) begin
        if (preset_q) begin
            osr_q <= OSR_SEL;
            count <= '0;
            filled <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            comb1 <= '0;
            comb2 <= '0;
            comb3 <= '0;
            DOUT <= '0;
            DRDY <= 1'b0;
        end else begin
            osr_q <= OSR_SEL;
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            DRDY <= 1'b0;

            // The combs still hold sums of the old ratio, so the decimation count starts again
            // and three words are held back, as after a reset.
            if (restart) begin
                count <= 8'd1;
                filled <= '0;
            end else if (word_end) begin
                count <= '0;
                comb1 <= sum3;
                comb2 <= diff1;
                comb3 <= diff2;
                if (filled == 2'(HELD_BACK)) begin
                    DOUT <= word;
                    DRDY <= 1'b1;
                end else begin
                    filled <= filled + 2'd1;
                end
            end else begin
                count <= count + 8'd1;
            end
        end
    end

endmodule
