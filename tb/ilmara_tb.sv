// -----------------------------------------------------------------------------
// ilmara_tb.sv: self-checking testbench of the controller and model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ilmara_tb;

    localparam real PERIOD = 20.0;

    logic       sclk    = 1'b0;
    logic       sdi     = 1'b0;
    logic       load    = 1'b0;
    logic       rst_n   = 1'b0;
    logic [3:0] trim_in = 4'd8;
    logic [3:0] trim;
    logic [1:0] tsel;
    logic       fire;

    int checks   = 0;
    int failures = 0;

    ilmara_control control (.*);

    always #(PERIOD / 2) sclk = ~sclk;

    // output events
    int fire_events = 0;
    int tsel_events = 0;
    always @(fire) fire_events++;
    always @(tsel) tsel_events++;

    // =========================================================================
    // Channel model and inverting charge preamplifier
    // =========================================================================
    localparam real FEEDBACK = 1.0e-12;
    localparam real DECAY    = 50.0e-6;
    localparam real BASELINE = 0.8;

    real  preamp = BASELINE;
    real  out;
    real  tbus;
    real  qinj;
    logic en = 1'b1;

    ilmara_model model (.in(preamp), .en(en), .trim(trim), .tsel(tsel), .fire(fire),
                        .out(out), .tbus(tbus), .qinj(qinj));

    // Each charge on qinj steps the preamplifier by -q/Cf, which then decays.
    real charge_seen = 0.0;
    always #1 begin
        preamp = BASELINE + (preamp - BASELINE) * $exp(-1.0e-9 / DECAY)
                 - (qinj - charge_seen) / FEEDBACK;
        charge_seen = qinj;
    end

    real fire_rise = 0.0;
    always @(posedge fire) fire_rise = $realtime;

    // =========================================================================
    // Helpers
    // =========================================================================
    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    function automatic logic [3:0] expected_trim(input logic [7:0] word, input logic [3:0] pins);
        return word[0] ? word[4:1] : pins;
    endfunction

    // Data and load change on the falling edge, half a period from the sampling edge.
    task automatic clock_bit(input logic data, input logic strobe);
        @(negedge sclk);
        sdi  <= data;
        load <= strobe;
        @(posedge sclk);
        #1;
    endtask

    task automatic shift_word(input logic [7:0] word);
        for (int index = 7; index >= 0; index--) begin
            clock_bit(word[index], 1'b0);
        end
    endtask

    task automatic load_word();
        clock_bit(1'b0, 1'b1);
    endtask

    task automatic check_word(input logic [7:0] word, input string when);
        check(trim === expected_trim(word, trim_in),
              $sformatf("%s, word %8b: trim %b, expected %b", when, word, trim,
                        expected_trim(word, trim_in)));
        check(tsel === word[6:5],
              $sformatf("%s, word %8b: tsel %b, expected %b", when, word, tsel, word[6:5]));
        check(fire === word[7],
              $sformatf("%s, word %8b: fire %b, expected %b", when, word, fire, word[7]));
    endtask

    // =========================================================================
    // Controller checks
    // =========================================================================
    task automatic check_all_words();
        logic [7:0] held = 8'h00;
        logic [7:0] word;
        int         fire_before;
        int         tsel_before;

        // Words in a scrambled order, so that fire and tsel are held at both
        // values while the next word passes through the shift register.
        for (int count = 0; count < 256; count++) begin
            word    = 8'(count * 157 + 23);
            trim_in = 4'(count * 7 + 3);
            #1;
            fire_before = fire_events;
            tsel_before = tsel_events;

            shift_word(word);
            check(fire_events == fire_before,
                  $sformatf("fire moved while word %8b was shifted in", word));
            check(tsel_events == tsel_before,
                  $sformatf("tsel moved while word %8b was shifted in", word));
            check_word(held, "after shifting, before load");

            load_word();
            check_word(word, "after load");

            if (!word[0]) begin
                for (int pins = 0; pins < 16; pins++) begin
                    trim_in = 4'(pins);
                    #1;
                    check(trim === trim_in,
                          $sformatf("override clear, word %8b: trim %b, trim_in %b",
                                    word, trim, trim_in));
                end
            end
            held = word;
        end
    endtask

    // Only the last eight bits count, and a second load copies the same word.
    task automatic check_long_shift();
        logic [11:0] bits = 12'b1010_0110_1101;
        int          fire_before;

        trim_in = 4'd5;
        for (int index = 11; index >= 0; index--) begin
            clock_bit(bits[index], 1'b0);
        end
        load_word();
        check_word(bits[7:0], "twelve bits shifted");

        fire_before = fire_events;
        load_word();
        load_word();
        check_word(bits[7:0], "loaded twice more without shifting");
        check(fire_events == fire_before, "fire moved on a repeated load of the same word");
    endtask

    // Reset while a word is half shifted in, with fire and override set.
    task automatic check_reset();
        logic [7:0] armed = 8'b1_11_1011_1;

        trim_in = 4'd6;
        shift_word(armed);
        load_word();
        check_word(armed, "before reset");

        clock_bit(1'b1, 1'b0);
        clock_bit(1'b0, 1'b0);
        clock_bit(1'b1, 1'b0);
        #2 rst_n = 1'b0;
        #1;
        check(fire === 1'b0, $sformatf("reset in the middle of a word: fire %b", fire));
        check(trim === trim_in,
              $sformatf("reset in the middle of a word: trim %b, trim_in %b", trim, trim_in));
        check(tsel === 2'b00, $sformatf("reset in the middle of a word: tsel %b", tsel));

        clock_bit(1'b1, 1'b0);
        clock_bit(1'b1, 1'b1);
        check_word(8'h00, "clocked and loaded during reset");

        // the shift register was cleared too
        @(negedge sclk);
        rst_n = 1'b1;
        sdi   = 1'b0;
        load  = 1'b1;
        @(posedge sclk);
        #1;
        check_word(8'h00, "first load after reset");

        shift_word(armed);
        load_word();
        check_word(armed, "first word after reset");
    endtask


    // Test pulse at one code: load it, then the same word with fire, then clear.
    task automatic pulse_code(input logic [3:0] code, output real peaking);
        logic [7:0] word = {1'b0, 2'b00, code, 1'b1};
        real        expected;
        real        base, charge_start, peak;

        expected = -model.cinj * model.rest_level;

        shift_word(word);
        load_word();
        check(model.trim === code, $sformatf("code %0d: model sees trim %b", code, model.trim));
        #2000;

        base   = out;
        charge_start = qinj;
        peak   = 0.0;
        shift_word(word | 8'h80);
        load_word();
        for (int step = 0; step < 2000; step++) begin
            #1;
            if (out - base > peak) begin
                peak    = out - base;
                peaking = $realtime - fire_rise;
            end
        end
        check(magnitude(qinj - charge_start - expected) < 0.05 * magnitude(expected),
              $sformatf("code %0d: rising fire put %0.1f fC on qinj, expected %0.1f fC",
                        code, (qinj - charge_start) * 1e15, expected * 1e15));
        check(peak > 0.3, $sformatf("code %0d: test pulse %0.3f V at out", code, peak));

        charge_start = qinj;
        shift_word(word);
        load_word();
        #2000;
        check(magnitude(qinj - charge_start + expected) < 0.05 * magnitude(expected),
              $sformatf("code %0d: falling fire put %0.1f fC on qinj, expected %0.1f fC",
                        code, (qinj - charge_start) * 1e15, -expected * 1e15));
        $display("code %2d: peak %0.3f V, peaking time %0.1f ns", code, peak, peaking);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check_model();
        real fast, nominal, slow;

        trim_in = 4'd8;
        pulse_code(4'd0, fast);
        pulse_code(4'd8, nominal);
        pulse_code(4'd15, slow);
        check(fast < nominal && nominal < slow,
              $sformatf("peaking time does not grow with the code: %0.1f, %0.1f, %0.1f ns",
                        fast, nominal, slow));
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================
    initial begin
        repeat (3) @(posedge sclk);
        #1;
        check_word(8'h00, "in reset at start");
        @(negedge sclk) rst_n = 1'b1;

        check_all_words();
        check_long_shift();
        check_reset();
        check_model();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence must not end quietly.
    initial begin
        #2_000_000;
        $fatal(1, "sequence did not finish");
    end

endmodule
