// Trim register frames for the datasheet's timing figure

`timescale 1ns / 1ps

module booquad_trim_frame_tb;

    localparam real PERIOD = 100.0;
    localparam logic [7:0] WORD = {5'd24, 3'd5};

    logic rst_n = 1'b1;
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic sload = 1'b0;
    logic sdo;
    logic [4:0] cap_code;
    logic [2:0] q_code;
    logic observe;

    booquad_trim dut (.*);

    // Give one sclk period with sdi and sload set half a period ahead of the rising edge
    task automatic clock(input logic data, input logic load);
        sdi = data;
        sload = load;
        #(PERIOD / 2) sclk = 1'b1;
        #(PERIOD / 2) sclk = 1'b0;
    endtask

    initial begin
        $dumpfile(`DUMPFILE);
        $dumpvars(0, booquad_trim_frame_tb);

        // Pulse reset
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        #(PERIOD);

        // Set observe with a tester frame
        clock(1'b1, 1'b0);
        for (int bit_index = 7; bit_index >= 0; bit_index--) clock(WORD[bit_index], 1'b0);
        clock(1'b0, 1'b1);
        sload = 1'b0;
        #(PERIOD);

        // Reload the word in an 8-bit frame
        for (int bit_index = 7; bit_index >= 0; bit_index--) clock(WORD[bit_index], 1'b0);
        clock(1'b0, 1'b1);
        sload = 1'b0;
        #(PERIOD);

        // Read observe with sload high and sclk idle, then read the word back
        sload = 1'b1;
        #(PERIOD) sload = 1'b0;
        #(PERIOD);
        for (int bit_index = 7; bit_index >= 0; bit_index--) clock(WORD[bit_index], 1'b0);
        #(PERIOD);
        $finish;
    end

endmodule
