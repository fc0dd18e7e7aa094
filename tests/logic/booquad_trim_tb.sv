// Trim register testbench

`timescale 1ns / 1ps

module booquad_trim_tb;

    // The host runs sclk at 10 MHz, drives sdi and sload 10 ns after the falling edge and
    // samples sdo 5 ns before the rising edge, as a bit-banging microcontroller would.
    localparam real HALF_PERIOD = 50.0;
    localparam real DRIVE_DELAY = 10.0;
    localparam real SAMPLE_LEAD = 5.0;
    localparam logic [7:0] RESET_WORD = {5'd13, 3'd4};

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

    int failures = 0;
    int checks = 0;
    int scenario_failures = 0;

    // observe as the frames so far left it
    logic observe_held = 1'b0;

    // Compare one value and count a miss
    task automatic expect_word(input string what, input logic [7:0] got, input logic [7:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            scenario_failures++;
            $display("  FAIL at %0t: %s is %b, expected %b", $realtime, what, got, want);
        end
    endtask

    task automatic expect_codes(input string what, input logic [7:0] want);
        expect_word({what, " codes"}, {cap_code, q_code}, want);
    endtask

    task automatic expect_bit(input string what, input logic got, input logic want);
        checks++;
        if (got !== want) begin
            failures++;
            scenario_failures++;
            $display("  FAIL at %0t: %s is %b, expected %b", $realtime, what, got, want);
        end
    endtask

    task automatic expect_observe(input string what, input logic want);
        expect_bit({what, " observe"}, observe, want);
    endtask

    // Open and close a scenario with its own count
    task automatic begin_scenario(input string name);
        scenario_failures = 0;
        $display("%s", name);
    endtask

    task automatic end_scenario();
        if (scenario_failures == 0) $display("  passed");
        else $display("  %0d checks failed", scenario_failures);
    endtask

    // Run one sclk period from a falling edge: drive, sample sdo, rise, fall
    task automatic clock_bit(input logic data, input logic strobe, output logic read);
        #(DRIVE_DELAY);
        sdi = data;
        sload = strobe;
        #(HALF_PERIOD - DRIVE_DELAY - SAMPLE_LEAD);
        read = sdo;
        #(SAMPLE_LEAD);
        sclk = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b0;
    endtask

    // Shift eight bits in, MSB first, and collect what sdo showed before each edge
    task automatic shift_word(input logic [7:0] word, output logic [7:0] readback);
        logic bit_read;
        for (int index = 7; index >= 0; index--) begin
            clock_bit(word[index], 1'b0, bit_read);
            readback[index] = bit_read;
        end
    endtask

    // Strobe on a clock of its own, reading sdo before and after the load edge, then drop sload
    task automatic strobe_load_read(output logic sdo_before, output logic sdo_after);
        #(DRIVE_DELAY);
        sdi = 1'b0;
        sload = 1'b1;
        #(HALF_PERIOD - DRIVE_DELAY - SAMPLE_LEAD);
        sdo_before = sdo;
        #(SAMPLE_LEAD);
        sclk = 1'b1;
        #(HALF_PERIOD - SAMPLE_LEAD);
        sdo_after = sdo;
        #(SAMPLE_LEAD);
        sclk = 1'b0;
        #(DRIVE_DELAY);
        sload = 1'b0;
        #(HALF_PERIOD - DRIVE_DELAY);
    endtask

    task automatic strobe_load();
        logic sdo_before;
        logic sdo_after;
        strobe_load_read(sdo_before, sdo_after);
    endtask

    // Load a host frame and check sdo, the new codes and observe cleared
    task automatic load_frame(input logic [7:0] word, input logic [7:0] held);
        logic [7:0] readback;
        logic sdo_before;
        logic sdo_after;
        shift_word(word, readback);
        expect_word($sformatf("sdo while shifting %b", word), readback, held);
        expect_codes($sformatf("before the strobe of %b", word), held);
        strobe_load_read(sdo_before, sdo_after);
        expect_bit($sformatf("sdo before the load edge of %b", word), sdo_before, observe_held);
        expect_bit($sformatf("sdo after the load edge of %b", word), sdo_after, 1'b0);
        expect_codes($sformatf("after loading %b", word), word);
        expect_observe($sformatf("after loading %b", word), 1'b0);
        observe_held = 1'b0;
    endtask

    // Shift a tester frame, observe first, and collect sdo
    task automatic shift_tester(input logic observe_bit, input logic [7:0] word,
                                output logic [7:0] readback, output logic ninth);
        logic bit_read;
        clock_bit(observe_bit, 1'b0, bit_read);
        readback[7] = bit_read;
        for (int index = 7; index >= 1; index--) begin
            clock_bit(word[index], 1'b0, bit_read);
            readback[index - 1] = bit_read;
        end
        clock_bit(word[0], 1'b0, ninth);
    endtask

    // Load a tester frame and check sdo, the new codes and observe
    task automatic tester_frame(input logic observe_bit, input logic [7:0] word,
                                input logic [7:0] held);
        string frame;
        logic [7:0] readback;
        logic ninth;
        logic sdo_before;
        logic sdo_after;
        frame = $sformatf("tester frame %b %b", observe_bit, word);
        shift_tester(observe_bit, word, readback, ninth);
        expect_word({"sdo while shifting ", frame}, readback, held);
        expect_bit({"ninth sdo bit, wrapped to the top, while shifting ", frame}, ninth, held[7]);
        expect_codes({"before the strobe of ", frame}, held);
        expect_observe({"before the strobe of ", frame}, observe_held);
        strobe_load_read(sdo_before, sdo_after);
        expect_bit({"sdo before the load edge of ", frame}, sdo_before, observe_held);
        expect_bit({"sdo after the load edge of ", frame}, sdo_after, observe_bit);
        expect_codes({"after ", frame}, word);
        expect_observe({"after ", frame}, observe_bit);
        observe_held = observe_bit;
    endtask

    // Read back over eight clocks with noise on sdi
    task automatic read_back(input string what, input logic [7:0] held, input logic [7:0] noise);
        logic [7:0] readback;
        shift_word(noise, readback);
        expect_word({what, " readback"}, readback, held);
        expect_codes({what, " after readback"}, held);
        expect_observe({what, " after readback"}, observe_held);
    endtask

    // Read observe on sdo with sload high and sclk idle, which loads nothing
    task automatic read_observe(input string what, input logic [7:0] held);
        #(DRIVE_DELAY);
        sload = 1'b1;
        #(HALF_PERIOD - DRIVE_DELAY);
        expect_bit({what, " observe read on sdo"}, sdo, observe_held);
        sload = 1'b0;
        #(HALF_PERIOD);
        expect_codes({what, " after the observe read"}, held);
        expect_observe({what, " after the observe read"}, observe_held);
    endtask

    // Flag any change of the codes other than at a strobed edge or under reset
    realtime last_edge = -1.0;
    logic strobed_edge = 1'b0;
    int code_changes = 0;

    always @(posedge sclk) begin
        last_edge = $realtime;
        strobed_edge = sload;
    end

    always @(cap_code, q_code) begin
        code_changes++;
        if (rst_n !== 1'b0 && !(strobed_edge === 1'b1 && last_edge == $realtime)) begin
            failures++;
            scenario_failures++;
            $display("  FAIL at %0t: codes moved to %b without a strobe or reset", $realtime,
                     {cap_code, q_code});
        end
    end

    // Flag any change of observe other than at a strobed edge or under reset
    int observe_changes = 0;

    always @(observe) begin
        observe_changes++;
        if (rst_n !== 1'b0 && !(strobed_edge === 1'b1 && last_edge == $realtime)) begin
            failures++;
            scenario_failures++;
            $display("  FAIL at %0t: observe moved to %b without a strobe or reset", $realtime,
                     observe);
        end
    end

    // Pulse rst_n low between edges, away from sclk
    task automatic pulse_reset();
        #(DRIVE_DELAY);
        rst_n = 1'b0;
        #(HALF_PERIOD - 2 * DRIVE_DELAY);
        expect_codes("during reset", RESET_WORD);
        expect_observe("during reset", 1'b0);
        observe_held = 1'b0;
        rst_n = 1'b1;
        #(DRIVE_DELAY);
    endtask

    logic [7:0] held;
    logic [7:0] word;
    logic [7:0] readback;
    logic [7:0] frames[$];
    logic observe_bit;
    integer seed = 20241;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("booquad_trim_tb: sclk 10 MHz, host drives 10 ns after the falling edge");
        rst_n = 1'b1;
        sclk = 1'b0;
        sdi = 1'b0;
        sload = 1'b0;

        // Reset at power-up with sclk idle
        begin_scenario("power-up reset gives cap 13, q 4");
        #(5.0);
        rst_n = 1'b0;
        #(200.0);
        expect_codes("in reset", RESET_WORD);
        expect_observe("in reset", 1'b0);
        rst_n = 1'b1;
        #(HALF_PERIOD);
        expect_codes("after reset", RESET_WORD);
        expect_observe("after reset", 1'b0);
        held = RESET_WORD;
        read_observe("after reset", held);
        strobe_load();
        expect_codes("after a strobe with no frame", RESET_WORD);
        expect_observe("after a strobe with no frame", 1'b0);
        read_back("reset word", held, 8'h00);
        end_scenario();

        // Load all-zero, all-one, walking and fixed-seed words
        begin_scenario("frames: all zero, all one, walking one and zero, random words");
        frames = {8'h00, 8'hFF};
        for (int index = 0; index < 8; index++) frames.push_back(8'h01 << index);
        for (int index = 0; index < 8; index++) frames.push_back(~(8'h01 << index));
        for (int index = 0; index < 12; index++) frames.push_back(8'($urandom(seed)));
        foreach (frames[index]) begin
            load_frame(frames[index], held);
            held = frames[index];
            read_back($sformatf("word %b", held), held, ~held);
        end
        $display("  %0d frames", frames.size());
        end_scenario();

        // Shift a word and miss its strobe
        begin_scenario("missed sload keeps the old word in codes and readback");
        load_frame(8'hA5, held);
        held = 8'hA5;
        shift_word(8'h3C, readback);
        expect_word("sdo while shifting the missed word", readback, held);
        #(4 * HALF_PERIOD);
        expect_codes("after the missed strobe", held);
        read_back("missed word", held, 8'h3C);
        read_back("missed word, second pass", held, 8'hC3);
        end_scenario();

        // Raise sload with sclk idle
        begin_scenario("sload without an sclk edge loads nothing");
        shift_word(8'h5A, readback);
        #(DRIVE_DELAY);
        sload = 1'b1;
        #(3 * HALF_PERIOD);
        sload = 1'b0;
        #(HALF_PERIOD);
        expect_codes("after a strobe with no edge", held);
        end_scenario();

        // Read back in service four times over
        begin_scenario("readback in service reads the held word and changes nothing");
        load_frame(8'h96, held);
        held = 8'h96;
        for (int pass = 0; pass < 4; pass++) begin
            word = 8'($urandom(seed));
            read_back($sformatf("service pass %0d", pass), held, word);
        end
        end_scenario();

        // Reset in service, then reload the word
        begin_scenario("reset in service gives 13/4, then a load restores the word");
        load_frame(8'h2B, held);
        held = 8'h2B;
        pulse_reset();
        expect_codes("after reset in service", RESET_WORD);
        read_back("after reset", RESET_WORD, 8'h2B);
        load_frame(8'h2B, RESET_WORD);
        read_back("reloaded word", 8'h2B, 8'h00);
        end_scenario();

        // Reset in the middle of a frame
        begin_scenario("reset mid-frame, then a whole frame");
        for (int index = 0; index < 3; index++) clock_bit(1'b1, 1'b0, readback[0]);
        pulse_reset();
        expect_codes("after reset mid-frame", RESET_WORD);
        load_frame(8'h71, RESET_WORD);
        read_back("word after a broken frame", 8'h71, 8'hFF);
        held = 8'h71;
        end_scenario();

        // Strobe twice for one frame
        begin_scenario("a repeated strobe loads the same word again");
        load_frame(8'hC6, held);
        held = 8'hC6;
        strobe_load();
        expect_codes("after a second strobe", held);
        read_back("word after a second strobe", held, 8'h00);
        end_scenario();

        // Add one clock with sdi low ahead of a frame
        begin_scenario("a frame with one extra clock, sdi low, leaves observe low");
        clock_bit(1'b0, 1'b0, readback[0]);
        shift_word(8'h4E, readback);
        expect_word("sdo one bit on after an extra clock", readback, {held[6:0], held[7]});
        strobe_load();
        expect_codes("after the frame", 8'h4E);
        expect_observe("after the frame", 1'b0);
        held = 8'h4E;
        read_back("word after an extra clock", held, 8'h00);
        read_observe("word after an extra clock", held);
        end_scenario();

        // Add one clock with sdi high, which makes a tester frame
        begin_scenario("a frame with one extra clock, sdi high, sets observe until the next frame");
        load_frame(held, held);
        clock_bit(1'b1, 1'b0, readback[0]);
        shift_word(8'h4E, readback);
        strobe_load();
        expect_codes("after the frame", 8'h4E);
        expect_observe("after the frame", 1'b1);
        observe_held = 1'b1;
        read_observe("after the frame", held);
        load_frame(8'h4E, held);
        read_observe("after the next host frame", held);
        end_scenario();

        // Abort a readback after three clocks, then load
        begin_scenario("an aborted readback, then a frame");
        for (int index = 0; index < 3; index++) clock_bit(1'b0, 1'b0, readback[index]);
        expect_word("three bits of an aborted readback", {5'd0, readback[0], readback[1], readback[2]},
                    {5'd0, held[7:5]});
        shift_word(8'hB1, readback);
        strobe_load();
        expect_codes("after the frame", 8'hB1);
        held = 8'hB1;
        read_back("word after an aborted readback", held, 8'h00);
        end_scenario();

        // Load frames back to back
        begin_scenario("back-to-back frames");
        for (int index = 0; index < 4; index++) begin
            word = 8'($urandom(seed));
            load_frame(word, held);
            held = word;
        end
        read_back("last back-to-back word", held, 8'h55);
        end_scenario();

        // Load tester frames with all-zero, all-one, walking and fixed-seed words
        begin_scenario("tester frames set observe from their first bit and the codes from the last eight");
        frames = {8'h00, 8'hFF};
        for (int index = 0; index < 8; index++) frames.push_back(8'h01 << index);
        for (int index = 0; index < 6; index++) frames.push_back(8'($urandom(seed)));
        load_frame(held, held);
        foreach (frames[index]) begin
            tester_frame(1'b1, frames[index], held);
            held = frames[index];
            read_observe($sformatf("tester word %b", held), held);
        end
        $display("  %0d tester frames", frames.size());
        end_scenario();

        // Read back in trim, then send a tester frame
        begin_scenario("readbacks in trim read the held word, and a tester frame after a readback clears observe");
        for (int pass = 0; pass < 3; pass++) begin
            read_back($sformatf("trim pass %0d", pass), held, pass == 0 ? held : 8'($urandom(seed)));
            read_observe($sformatf("trim pass %0d", pass), held);
        end
        shift_tester(1'b1, 8'h81, readback, observe_bit);
        expect_word("sdo while shifting a tester frame after readbacks", readback, held);
        strobe_load();
        expect_codes("after a tester frame that follows a readback", 8'h81);
        expect_observe("after a tester frame that follows a readback", 1'b0);
        observe_held = 1'b0;
        held = 8'h81;
        read_observe("after a tester frame that follows a readback", held);
        end_scenario();

        // Reload every word after a tester frame
        begin_scenario("the host's 8-bit reload of every word clears observe and never sets it");
        for (int value = 0; value < 256; value++) begin
            tester_frame(1'b1, ~8'(value), held);
            load_frame(8'(value), ~8'(value));
            load_frame(8'(value), 8'(value));
            held = 8'(value);
        end
        read_observe("after the last reload", held);
        end_scenario();

        // Move observe and the codes apart
        begin_scenario("observe and the codes are independent");
        tester_frame(1'b1, 8'h5C, held);
        tester_frame(1'b0, 8'h5C, 8'h5C);
        tester_frame(1'b1, 8'h5C, 8'h5C);
        tester_frame(1'b1, 8'hA3, 8'h5C);
        tester_frame(1'b0, 8'h3A, 8'hA3);
        tester_frame(1'b0, 8'hC5, 8'h3A);
        held = 8'hC5;
        read_observe("after observe and the codes moved apart", held);
        end_scenario();

        // Reset in trim and in the middle of a tester frame
        begin_scenario("reset clears observe, also in the middle of a tester frame");
        tester_frame(1'b1, 8'h37, held);
        held = 8'h37;
        pulse_reset();
        expect_codes("after reset", RESET_WORD);
        read_observe("after reset", RESET_WORD);
        tester_frame(1'b1, 8'h37, RESET_WORD);
        for (int index = 0; index < 5; index++) clock_bit(1'b1, 1'b0, readback[0]);
        expect_observe("five clocks into a tester frame", 1'b1);
        pulse_reset();
        expect_codes("after reset mid-frame", RESET_WORD);
        read_observe("after reset mid-frame", RESET_WORD);
        tester_frame(1'b1, 8'hE8, RESET_WORD);
        held = 8'hE8;
        end_scenario();

        // Shift a tester frame and miss its strobe
        begin_scenario("a tester frame with a missed strobe changes nothing, and a host frame after it clears observe");
        tester_frame(1'b0, 8'h19, held);
        held = 8'h19;
        shift_tester(1'b1, 8'h6D, readback, observe_bit);
        expect_word("sdo while shifting the missed tester frame", readback, held);
        #(4 * HALF_PERIOD);
        expect_codes("after the missed strobe", held);
        expect_observe("after the missed strobe", 1'b0);
        read_observe("after the missed strobe", held);
        shift_word(8'h6D, readback);
        expect_word("readback one bit on after nine edges", readback, {held[6:0], held[7]});
        strobe_load();
        expect_codes("after a strobe that follows 17 bits", 8'h6D);
        expect_observe("after a strobe that follows 17 bits", 1'b0);
        held = 8'h6D;
        tester_frame(1'b1, 8'h6D, held);
        shift_tester(1'b1, 8'h19, readback, observe_bit);
        expect_observe("after a second missed strobe", 1'b1);
        shift_word(8'h92, readback);
        expect_word("sdo while shifting the host's frame after nine edges", readback,
                    {held[6:0], held[7]});
        strobe_load();
        expect_codes("after the host's frame", 8'h92);
        expect_observe("after the host's frame", 1'b0);
        observe_held = 1'b0;
        held = 8'h92;
        read_observe("host frame after a missed tester strobe", held);
        end_scenario();

        // Add one clock ahead of a tester frame
        begin_scenario("a tester frame with an extra clock loads the last eight bits and clears observe");
        tester_frame(1'b1, 8'h92, held);
        clock_bit(1'b1, 1'b0, readback[0]);
        shift_tester(1'b1, 8'h4B, readback, observe_bit);
        expect_word("sdo one bit on after an extra clock", readback, {held[6:0], held[7]});
        strobe_load();
        expect_codes("after ten bits", 8'h4B);
        expect_observe("after ten bits", 1'b0);
        observe_held = 1'b0;
        held = 8'h4B;
        read_observe("after ten bits", held);
        load_frame(held, held);
        tester_frame(1'b1, 8'h4B, held);
        for (int index = 0; index < 16; index++) clock_bit(1'b1, 1'b0, readback[0]);
        shift_tester(1'b1, 8'hD2, readback, observe_bit);
        strobe_load();
        expect_codes("after 25 bits", 8'hD2);
        expect_observe("after 25 bits", 1'b0);
        observe_held = 1'b0;
        held = 8'hD2;
        read_observe("after 25 bits", held);
        end_scenario();

        // End the trim with the landed word
        begin_scenario("the trim ends by clearing observe and reading it back");
        tester_frame(1'b1, 8'h6B, held);
        held = 8'h6B;
        tester_frame(1'b0, held, held);
        read_observe("end of trim", held);
        read_back("end of trim", held, held);
        load_frame(held, held);
        tester_frame(1'b1, held, held);
        load_frame(held, held);
        read_observe("end of trim by the host's frame", held);
        read_back("end of trim by the host's frame", held, held);
        end_scenario();

        $display("%0d checks, %0d changes of the codes, %0d of observe", checks, code_changes,
                 observe_changes);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(2ms);
        $display("time-out: the bench did not finish");
        $fatal(1);
    end

endmodule
