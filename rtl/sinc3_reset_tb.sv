`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real PERIOD = 488.28125;

    // RST window around the fall that samples it
    localparam real HOLD = 5.0;
    localparam real SETUP = 5.0;

    typedef enum {EARLIEST, NOMINAL, LATEST} change_t;

    logic        CLK = 1'b0;
    logic        RST;
    logic        OSR_SEL;
    logic        BIT;
    logic [23:0] DOUT;
    logic        DRDY;

    logic        modulator_reset;
    logic        checking = 1'b0;
    int          unknown_bits = 0;
    int          edges = 0;
    int          words_slow = 0;
    int          words_fast = 0;
    int          seed = 7;

    sinc3 dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // the modulator's reset flop, which decides whether BIT is the latch's preset
    always @(negedge CLK)
        modulator_reset <= RST;

    // outputs after every edge
    always @(CLK) begin
        #1;
        if (checking) begin
            edges++;
            foreach (DOUT[i])
                if ($isunknown(DOUT[i]))
                    unknown_bits++;
            if ($isunknown(DRDY))
                unknown_bits++;
        end
    end

    always @(negedge CLK)
        if (DRDY === 1'b1) begin
            if (OSR_SEL)
                words_fast++;
            else
                words_slow++;
        end

    // Each cycle starts at the fall before it. RST takes its new value at the given time of its
    // window in the first cycle and keeps it.
    task automatic run(input int cycles, input logic reset, input logic osr_sel, input change_t change = NOMINAL);
        repeat (cycles) begin
            #(HOLD);
            if (change == EARLIEST)
                RST = reset;

            @(posedge CLK);

            // comparator resolving
            #5 BIT = 1'bx;

            #15;
            OSR_SEL = osr_sel;
            if (change == NOMINAL)
                RST = reset;

            // the comparator latch is preset to 0 while the modulator is reset
            #30 BIT = modulator_reset ? 1'b0 : 1'($random(seed));

            #(PERIOD / 2 - 50 - SETUP);
            if (change == LATEST)
                RST = reset;

            @(negedge CLK);
        end
    endtask

    // Power-on reset is asserted before the clock starts. A first edge with RST unknown would
    // take the else branch in simulation and hide registers that reset leaves unknown.
    initial RST = 1'b1;

    initial begin
        // RST reaches the rising-edge registers through two falling-edge stages, so the outputs
        // are checked from the rise after the second fall. BIT and OSR_SEL stay unknown until then.
        repeat (2) @(negedge CLK);
        @(posedge CLK);
        checking = 1'b1;
        #20 OSR_SEL = 1'b0;
        #30 BIT = 1'b0;
        @(negedge CLK);
        run(2, 1'b1, 1'b0);

        run(10 * 256 + 40, 1'b0, 1'b0, EARLIEST);
        run(10 * 64 + 7, 1'b0, 1'b1);

        // reset in a word at the fast ratio, one fall long
        run(1, 1'b1, 1'b1, LATEST);
        run(8 * 64, 1'b0, 1'b1, EARLIEST);
        run(8 * 256 + 11, 1'b0, 1'b0);

        // reset in a word at the slow ratio
        run(3, 1'b1, 1'b0, EARLIEST);
        run(6 * 256, 1'b0, 1'b0, LATEST);

        @(posedge CLK);
        $display("unknown_bits %0d", unknown_bits);
        $display("edges %0d", edges);
        $display("words %0d %0d", words_slow, words_fast);
        $finish;
    end

endmodule
