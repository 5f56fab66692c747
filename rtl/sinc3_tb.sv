`timescale 1ns / 1ps

module sinc3_tb;

    localparam real PERIOD = 488.28125;

    // RST window around the fall that samples it
    localparam real HOLD = 5.0;
    localparam real SETUP = 5.0;

    logic        CLK = 1'b0;
    logic        RST = 1'b1;
    logic        OSR_SEL = 1'b0;
    logic        BIT = 1'b0;
    logic [23:0] DOUT;
    logic        DRDY;

    string vector_path;
    string word_path;
    string line;
    string when;
    string extra;
    int    vectors;
    int    words;
    int    cycle = -1;
    int    fields;
    int    reset;
    int    osr_sel;
    int    decision;

    sinc3 dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // words, read mid-cycle
    always @(negedge CLK)
        if (cycle >= 0 && DRDY !== 1'b0)
            $fdisplay(words, "%0d %b %h", cycle, DRDY, DOUT);

    initial begin
        if (!$value$plusargs("vectors=%s", vector_path))
            $fatal(1, "no +vectors= file given");
        if (!$value$plusargs("words=%s", word_path))
            $fatal(1, "no +words= file given");
        vectors = $fopen(vector_path, "r");
        if (vectors == 0)
            $fatal(1, "cannot read %s", vector_path);
        words = $fopen(word_path, "w");
        if (words == 0)
            $fatal(1, "cannot write %s", word_path);

        // Power-on reset is high over two falls before the first vector, so that the outputs are
        // reset at its rise.
        repeat (2) @(negedge CLK);

        // Each line starts at the fall before its cycle, where the earliest RST change is due.
        while ($fgets(line, vectors) > 0) begin
            fields = $sscanf(line, "%d %d %d %s %s", reset, osr_sel, decision, when, extra);
            if (fields != 4 || reset > 1 || osr_sel > 1 || decision > 1 || reset < 0 || osr_sel < 0 || decision < 0
                    || (when != "e" && when != "n" && when != "l"))
                $fatal(1, "line %0d of %s is not RST OSR_SEL BIT WHEN: %s", cycle + 2, vector_path, line);

            #(HOLD);
            if (when == "e")
                RST = reset[0];

            @(posedge CLK);
            cycle++;

            // comparator resolving
            #5 BIT = 1'bx;

            #15;
            OSR_SEL = osr_sel[0];
            if (when == "n")
                RST = reset[0];

            #30 BIT = decision[0];

            #(PERIOD / 2 - 50 - SETUP);
            if (when == "l")
                RST = reset[0];

            @(negedge CLK);
        end

        @(posedge CLK);
        $fdisplay(words, "end %0d", cycle + 1);
        $fclose(words);
        $finish;
    end

endmodule
