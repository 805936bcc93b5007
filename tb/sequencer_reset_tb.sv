// Frame sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int FRAMES = 6;
    localparam int SEED = 17;

    // Controls, with the pixel latches unknown until the third frame
    logic clk = 1'b0;
    logic rst_n;
    logic run;
    logic test_mode;
    logic up, dn, gain, gain_prev;

    always #50 clk = !clk;

    // Sequencer
    logic tx_barrier, tx_transfer, rst, flush, ovf, tp, step, enfe, enrd, smp1, smp2;
    logic phi1_n, vth_up, vth_down, vth_hys, sat, load_n, az, azi_n;
    logic stb_up, stb_dn, stb_sata, stb_satb, cpy, store, clr;
    logic event_valid, event_on, event_off;

    fujev_sequencer sequencer (
        .clk, .rst_n, .run, .test_mode,
        .up, .dn, .gain, .gain_prev,
        .tx_barrier, .tx_transfer, .rst, .flush, .ovf, .tp, .step, .enfe, .enrd, .smp1, .smp2,
        .phi1_n, .vth_up, .vth_down, .vth_hys, .sat, .load_n, .az, .azi_n,
        .stb_up, .stb_dn, .stb_sata, .stb_satb, .cpy, .store, .clr,
        .event_valid, .event_on, .event_off
    );

    wire [28:0] outputs = {tx_barrier, tx_transfer, rst, flush, ovf, tp, step, enfe, enrd, smp1, smp2,
                           phi1_n, vth_up, vth_down, vth_hys, sat, load_n, az, azi_n,
                           stb_up, stb_dn, stb_sata, stb_satb, cpy, store, clr,
                           event_valid, event_on, event_off};

    // Count unknown outputs just after every clock edge
    bit started = 1'b0;
    int unknown_outputs = 0;
    int edges = 0;
    int frames = 0;

    always @(posedge clk) if (!rst_n) started = 1'b1;

    always @(clk) begin
        if (started) begin
            #1;
            edges++;
            for (int i = 0; i < $bits(outputs); i++) begin
                if ($isunknown(outputs[i])) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("unknown output bit %0d at %0.1f us", i, $realtime / 1000.0);
                end
            end
        end
    end

    // Feed the latches from a fixed seed once two frames are discarded
    int seed = SEED;

    always @(posedge enfe) begin
        frames++;
        if (frames > 2) {up, dn, gain, gain_prev} = $random(seed);
        test_mode = $random(seed);
    end

    initial begin
        rst_n = 1'b0;
        run = 1'b1;
        test_mode = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b1;

        // pause between two frames
        wait (frames == 3);
        @(posedge clr);
        run = 1'b0;
        wait (!sequencer.active);
        repeat (3000) @(negedge clk);
        run = 1'b1;

        wait (frames == FRAMES);
        repeat (10000) @(negedge clk);
        $display("sequencer_reset_tb summary: unknown_outputs %0d edges %0d frames %0d",
                 unknown_outputs, edges, frames);
        $finish;
    end

endmodule
