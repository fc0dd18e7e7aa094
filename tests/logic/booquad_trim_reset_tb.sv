// Trim register reset test

`timescale 1ns / 1ps

module booquad_trim_reset_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam real DRIVE_DELAY = 10.0;
    localparam real SAMPLE_LEAD = 5.0;

    logic rst_n;
    logic sclk;
    logic sdi;
    logic sload;
    logic sdo;
    logic [4:0] cap_code;
    logic [2:0] q_code;
    logic observe;

    booquad_trim dut (
        .rst_n(rst_n),
        .sclk(sclk),
        .sdi(sdi),
        .sload(sload),
        .sdo(sdo),
        .cap_code(cap_code),
        .q_code(q_code),
        .observe(observe)
    );

    int unknown_bits = 0;
    int samples = 0;

    // Count x and z bits on every output
    task automatic sample_outputs(input string what);
        logic [9:0] outputs;
        int unknown;
        outputs = {sdo, cap_code, q_code, observe};
        unknown = 0;
        foreach (outputs[index]) if ($isunknown(outputs[index])) unknown++;
        samples++;
        unknown_bits += unknown;
        if (unknown != 0)
            $display("  FAIL at %0t: %s, outputs %b with %0d unknown bits", $realtime, what, outputs, unknown);
    endtask

    // Run one sclk period from a falling edge at the given input levels
    task automatic clock_with(input logic data, input logic strobe, input string what);
        #(DRIVE_DELAY);
        sdi = data;
        sload = strobe;
        #(HALF_PERIOD - DRIVE_DELAY - SAMPLE_LEAD);
        sample_outputs(what);
        #(SAMPLE_LEAD);
        sclk = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("booquad_trim_reset_tb: every output bit must be known once rst_n has been low");

        // Ramp the supply with every input unknown, then pull rst_n low
        rst_n = 1'bx;
        sclk = 1'b0;
        sdi = 1'bx;
        sload = 1'bx;
        #(20.0);
        rst_n = 1'b0;
        #(DRIVE_DELAY);
        $display("reset asserted with sdi and sload unknown");
        sample_outputs("in reset, sclk idle");

        // Clock under reset with the host's pins still unknown
        $display("sclk running under reset");
        for (int index = 0; index < 4; index++) clock_with(1'bx, 1'bx, "in reset, sclk running");

        // Release with sclk idle and sload driven low
        $display("reset released");
        sload = 1'b0;
        #(HALF_PERIOD);
        rst_n = 1'b1;
        #(HALF_PERIOD);
        sample_outputs("after release");
        $display("codes after reset: cap %0d, q %0d, observe %b", cap_code, q_code, observe);

        // Read observe on sdo with sload high and sclk idle
        $display("observe read after reset");
        #(DRIVE_DELAY);
        sload = 1'b1;
        #(HALF_PERIOD);
        sample_outputs("observe read after reset");
        sload = 1'b0;
        #(HALF_PERIOD);

        // Read the reset word back with sdi still unknown
        $display("readback after reset, sdi unknown");
        for (int index = 0; index < 16; index++) clock_with(1'bx, 1'b0, "readback after reset");
        sample_outputs("after readback");

        $display("%0d samples of 10 output bits", samples);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
