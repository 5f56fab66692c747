`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam real PERIOD = 488.28125;

    logic        CLK = 1'b0;
    logic        RST;
    logic        OSR_SEL;
    logic        BIT;
    logic [23:0] DOUT;
    logic        DRDY;

    logic        checking = 1'b0;
    int          unknown_bits = 0;
    int          edges = 0;
    int          words_slow = 0;
    int          words_fast = 0;
    int          seed = 7;

    sinc3 dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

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

    task automatic run(input int cycles, input logic reset, input logic osr_sel);
        repeat (cycles) begin
            @(posedge CLK);

            // comparator resolving
            #5 BIT = 1'bx;

            #15;
            RST = reset;
            OSR_SEL = osr_sel;

            // the comparator latch is preset to 0 while RST is high
            #30 BIT = reset ? 1'b0 : 1'($random(seed));
        end
    endtask

    // Power-on reset is asserted before the clock starts. A first edge with RST unknown would
    // take the else branch in simulation and hide registers that reset leaves unknown.
    initial RST = 1'b1;

    initial begin
        // BIT and OSR_SEL unknown over the first edges
        @(posedge CLK);
        checking = 1'b1;
        @(posedge CLK);
        #20 OSR_SEL = 1'b0;
        #30 BIT = 1'b0;
        run(2, 1'b1, 1'b0);

        run(10 * 256 + 40, 1'b0, 1'b0);
        run(10 * 64 + 7, 1'b0, 1'b1);

        // second reset, at the fast ratio
        run(2, 1'b1, 1'b1);
        run(8 * 64, 1'b0, 1'b1);
        run(8 * 256, 1'b0, 1'b0);

        @(posedge CLK);
        $display("unknown_bits %0d", unknown_bits);
        $display("edges %0d", edges);
        $display("words %0d %0d", words_slow, words_fast);
        $finish;
    end

endmodule
