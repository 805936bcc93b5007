// Frame sequencer testbench around the pixel model

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int FRAMES = 36;
    localparam real CYCLE_NS = 100.0;

    // Clock and controls
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic test_mode = 1'b0;
    real  photocurrent = 0.0;

    always #(CYCLE_NS / 2.0) clk = !clk;

    // Sequencer and pixel
    logic tx_barrier, tx_transfer, rst, flush, ovf, tp, step, enfe, enrd, smp1, smp2;
    logic phi1_n, vth_up, vth_down, vth_hys, sat, load_n, az, azi_n;
    logic stb_up, stb_dn, stb_sata, stb_satb, cpy, store, clr;
    logic up, dn, gain, gain_prev;
    logic event_valid, event_on, event_off;
    real  fd_out;

    fujev_sequencer sequencer (
        .clk, .rst_n, .run, .test_mode,
        .up, .dn, .gain, .gain_prev,
        .tx_barrier, .tx_transfer, .rst, .flush, .ovf, .tp, .step, .enfe, .enrd, .smp1, .smp2,
        .phi1_n, .vth_up, .vth_down, .vth_hys, .sat, .load_n, .az, .azi_n,
        .stb_up, .stb_dn, .stb_sata, .stb_satb, .cpy, .store, .clr,
        .event_valid, .event_on, .event_off
    );

    fujev_pixel_model pixel (
        .tx_barrier, .tx_transfer, .rst, .flush, .ovf, .tp, .enfe, .enrd, .smp1, .smp2,
        .phi1_n, .vth_up, .vth_down, .vth_hys, .sat, .load_n, .az, .azi_n,
        .stb_up, .stb_dn, .stb_sata, .stb_satb, .cpy, .store, .clr,
        .photocurrent,
        .up, .dn, .gain, .gain_prev,
        .fd_out
    );

    // Scene
    // Light is the photocurrent integrated ahead of the frame's read, in pA,
    // so 1 pA gives about 1 fC in the 1 ms frame. S1 reaches VSAT near 7 fC
    // at tt. A dash marks a frame that must give no event_valid, and
    // reset_us asserts rst_n at that time into the frame.
    real      light   [FRAMES];
    bit       test    [FRAMES];
    string    expected[FRAMES];
    string    level   [FRAMES];
    real      reset_us[FRAMES];

    task automatic scene(input int k, input real pa, input bit in_test,
                         input string event_name, input string gain_name,
                         input real reset_time);
        light[k]    = pa;
        test[k]     = in_test;
        expected[k]   = event_name;
        level[k]    = gain_name;
        reset_us[k] = reset_time;
    endtask

    initial begin
        // power-up, two frames discarded
        scene( 0,  0.0, 0, "-",    "",   0);
        scene( 1,  0.0, 0, "-",    "",   0);
        scene( 2,  0.0, 0, "none", "s1", 0);

        // ON and OFF in S1
        scene( 3,  2.0, 0, "on",   "s1", 0);
        scene( 4,  2.0, 0, "none", "s1", 0);
        scene( 5,  0.5, 0, "off",  "s1", 0);
        scene( 6,  0.5, 0, "none", "s1", 0);

        // to S2, both polarities there, and back
        scene( 7, 40.0, 0, "on",   "s2", 0);
        scene( 8, 40.0, 0, "none", "s2", 0);
        scene( 9, 70.0, 0, "on",   "s2", 0);
        scene(10, 70.0, 0, "none", "s2", 0);
        scene(11, 40.0, 0, "off",  "s2", 0);
        scene(12,  1.0, 0, "off",  "s1", 0);
        scene(13,  1.0, 0, "none", "s1", 0);
        scene(14,  0.0, 0, "off",  "s1", 0);
        scene(15,  0.0, 0, "none", "s1", 0);

        // test mode in darkness, TP at 0, 0, +a, 0, 0
        scene(16,  0.0, 1, "none", "s1", 0);
        scene(17,  0.0, 1, "none", "s1", 0);
        scene(18,  0.0, 1, "off",  "s1", 0);
        scene(19,  0.0, 1, "on",   "s1", 0);
        scene(20,  0.0, 1, "none", "s1", 0);
        scene(21,  0.0, 0, "none", "s1", 0);

        // reset halfway through the integration
        scene(22,  0.0, 0, "none", "s1", 500.0);
        scene(23,  0.0, 0, "-",    "",   0);
        scene(24,  0.0, 0, "-",    "",   0);
        scene(25,  0.0, 0, "none", "s1", 0);
        scene(26,  2.0, 0, "on",   "s1", 0);
        scene(27,  2.0, 0, "none", "s1", 0);

        // reset between the two gain strobes, with the pixel in S2
        scene(28, 40.0, 0, "on",   "s2", 0);
        scene(29, 40.0, 0, "-",    "",   26.9);
        scene(30, 40.0, 0, "-",    "",   0);
        scene(31, 40.0, 0, "-",    "",   0);
        scene(32, 40.0, 0, "none", "s2", 0);
        scene(33,  0.5, 0, "off",  "s1", 0);
        scene(34,  0.5, 0, "none", "s1", 0);
        scene(35,  2.0, 0, "on",   "s1", 0);
    end

    // Failure counts
    int wrong = 0;
    int missing = 0;
    int discarded = 0;
    int at_rest = 0;

    // Capture each decode
    int   frame = -1;
    int   pulses = 0;
    logic seen_on, seen_off, seen_gain;

    always @(negedge clk) begin
        if (event_valid) begin
            pulses++;
            seen_on   = event_on;
            seen_off  = event_off;
            seen_gain = gain;
        end
    end

    function automatic string decoded(input logic on, input logic off);
        if (on && off) return "both";
        if (on)        return "on";
        if (off)       return "off";
        return "none";
    endfunction

    function automatic string gain_name(input logic high);
        if (high) return "s2";
        return "s1";
    endfunction

    // Judge one frame once it has ended
    task automatic judge(input int k);
        string name;
        string verdict;
        string shown_gain;
        verdict = "ok";
        shown_gain = "-";
        if (expected[k] == "-") begin
            name = "-";
            if (pulses != 0) begin
                name = decoded(seen_on, seen_off);
                discarded++;
                verdict = "event_valid in a discarded frame";
            end
        end else if (pulses != 1) begin
            name = "-";
            missing++;
            verdict = $sformatf("%0d event_valid pulses", pulses);
        end else begin
            name = decoded(seen_on, seen_off);
            shown_gain = gain_name(seen_gain);
            if (name != expected[k]) begin
                wrong++;
                verdict = "wrong event";
            end else if (gain_name(seen_gain) != level[k]) begin
                wrong++;
                verdict = "wrong gain";
            end else if (event_on !== seen_on || event_off !== seen_off) begin
                wrong++;
                verdict = "event not held";
            end
        end
        $display("frame %2d  light %5.1f pA  test %0d  expected %-4s  decoded %-4s  gain %s  %s",
                 k, light[k], test[k], expected[k], name, shown_gain, verdict);
    endtask

    // Pulse the reset for a few cycles
    task automatic pulse_reset;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Count frames from ENFE and judge the one before
    always @(posedge enfe) begin
        if (frame >= 0) judge(frame);
        frame++;
        pulses = 0;
        if (frame < FRAMES && reset_us[frame] > 0.0) begin
            fork
                begin
                    #(reset_us[frame] * 1000.0 - CYCLE_NS);
                    $display("reset asserted %0.1f us into frame %0d", reset_us[frame], frame);
                    pulse_reset();
                end
            join_none
        end
    end

    // Next frame's light and mode, once integration has started
    always @(negedge rst) begin
        if (frame + 1 < FRAMES) begin
            photocurrent = light[frame + 1] * 1.0e-12;
            test_mode    = test[frame + 1];
        end else begin
            run = 1'b0;
        end
    end

    // Check the lines at rest between frames
    task automatic check_rest;
        if (!(tx_barrier && !tx_transfer && ovf && !rst && !flush && !tp && !step && !enfe && !enrd
              && !smp1 && !smp2 && phi1_n && !vth_up && !vth_down && !vth_hys && !sat
              && load_n && !az && azi_n && !stb_up && !stb_dn && !stb_sata && !stb_satb
              && !cpy && !store && !clr)) begin
            at_rest++;
            $display("lines not at rest after the last frame");
        end
    endtask

    // Run the scene
    int failures;

    initial begin
        photocurrent = light[0] * 1.0e-12;
        test_mode = test[0];
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        run = 1'b1;

        wait (frame == FRAMES - 1 && !run);
        repeat (10050) @(negedge clk);
        judge(frame);
        check_rest();

        failures = wrong + missing + discarded + at_rest + pixel.protocol_errors;
        $display("sequencer_tb summary: failures %0d wrong %0d missing %0d discarded %0d rest %0d protocol %0d frames %0d",
                 failures, wrong, missing, discarded, at_rest, pixel.protocol_errors, frame + 1);
        $finish;
    end

endmodule
