// Fujev frame sequencer

module fujev_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic test_mode,
    input  logic up, dn, gain, gain_prev,
    output logic tx_barrier, tx_transfer, rst, flush, ovf, tp, step, enfe, enrd, smp1, smp2,
    output logic phi1_n, vth_up, vth_down, vth_hys, sat, load_n, az, azi_n,
    output logic stb_up, stb_dn, stb_sata, stb_satb, cpy, store, clr,
    output logic event_valid,
    output logic event_on, event_off
);

    // Frame length and decode point, in 0.1 us cycles
    localparam logic [13:0] FRAME_LAST = 14'd9999;
    localparam logic [13:0] DECODE_TIME = 14'd360;

    // Release reset on the clock
    logic [1:0] release_chain;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_chain <= 2'b00;
        else        release_chain <= {release_chain[0], 1'b1};
    end

    assign reset_n = release_chain[1];

    // Frame counter and frame state
    logic [13:0] frame_time;
    logic        active;
    logic        test_frame;
    logic [1:0]  test_phase;
    logic [1:0]  frames_seen;

    wire frame_start = run && (!active || frame_time == FRAME_LAST);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frame_time <= '0;
            active     <= 1'b0;
            test_frame <= 1'b0;
            test_phase <= 2'd3;
        end else if (frame_start) begin
            frame_time <= '0;
            active     <= 1'b1;
            test_frame <= test_mode;
            // Enter the TP cycle at its last rest frame, so the pulse comes
            // in the third test frame, after two frames at rest.
            test_phase <= (test_mode && test_frame) ? test_phase + 2'd1 : 2'd3;
        end else if (active) begin
            if (frame_time == FRAME_LAST) active <= 1'b0;
            else                          frame_time <= frame_time + 14'd1;
        end
    end

    // Time windows of the frame
    function automatic logic during(input logic [13:0] start, input logic [13:0] stop);
        during = active && frame_time >= start && frame_time < stop;
    endfunction

    logic transfer_next;

    // The first transfer starts one cycle after OVF opens, so a TX edge that
    // leads OVF's cannot spill S1's charge into CS.
    always_comb begin
        transfer_next = (!test_frame && during(14'd1, 14'd20))
                     || during(14'd50, 14'd60)
                     || during(14'd95, 14'd106);
    end

    // Register every line
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tx_barrier  <= 1'b1;
            tx_transfer <= 1'b0;
            rst         <= 1'b0;
            flush       <= 1'b0;
            ovf         <= 1'b1;
            tp          <= 1'b0;
            step        <= 1'b0;
            enfe        <= 1'b0;
            enrd        <= 1'b0;
            smp1        <= 1'b0;
            smp2        <= 1'b0;
            phi1_n      <= 1'b1;
            vth_up      <= 1'b0;
            vth_down    <= 1'b0;
            vth_hys     <= 1'b0;
            sat         <= 1'b0;
            load_n      <= 1'b1;
            az          <= 1'b0;
            azi_n       <= 1'b1;
            stb_up      <= 1'b0;
            stb_dn      <= 1'b0;
            stb_sata    <= 1'b0;
            stb_satb    <= 1'b0;
            cpy         <= 1'b0;
            store       <= 1'b0;
            clr         <= 1'b0;
        end else begin
            // front end
            tx_transfer <= transfer_next;
            tx_barrier  <= !transfer_next;
            ovf         <= !during(14'd0, 14'd50);
            enfe        <= during(14'd0, 14'd90);
            tp          <= test_frame && test_phase == 2'd1 && during(14'd25, 14'd100);
            step        <= during(14'd25, 14'd100);
            smp1        <= during(14'd30, 14'd49);
            smp2        <= during(14'd70, 14'd89);
            rst         <= during(14'd95, 14'd115);
            flush       <= during(14'd95, 14'd105);

            // events against the previous frame
            enrd        <= during(14'd150, 14'd350);
            cpy         <= during(14'd150, 14'd152);
            vth_up      <= during(14'd200, 14'd212);
            stb_up      <= during(14'd208, 14'd210);
            // DN is strobed 1.3 us into its step: the OTA comes back from the
            // UP step first, and at ss, 70 C and low supplies 0.8 us left
            // the DN threshold about 2 mV low
            vth_down    <= during(14'd215, 14'd232);
            stb_dn      <= during(14'd228, 14'd230);

            // gain decision
            clr         <= during(14'd235, 14'd286);
            sat         <= during(14'd240, 14'd285);
            load_n      <= !during(14'd242, 14'd250);
            stb_sata    <= during(14'd260, 14'd262);
            vth_hys     <= during(14'd265, 14'd282);
            stb_satb    <= during(14'd278, 14'd280);

            // store and auto-zero, opening in this order
            store       <= during(14'd290, 14'd345);
            phi1_n      <= !during(14'd290, 14'd320);
            az          <= during(14'd290, 14'd325);
            azi_n       <= !during(14'd290, 14'd330);
        end
    end

    // Decode the latches after ENRD falls
    wire decode_now = active && frame_time == DECODE_TIME;
    wire same_gain  = gain == gain_prev;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            frames_seen <= 2'd0;
            event_valid <= 1'b0;
            event_on    <= 1'b0;
            event_off   <= 1'b0;
        end else begin
            event_valid <= 1'b0;
            if (decode_now) begin
                // The first gain decision after reset comes before any
                // auto-zero, so two frames pass before a decode is reported.
                if (frames_seen == 2'd2) begin
                    event_valid <= 1'b1;
                    event_on    <= same_gain ? (up && !dn) : gain;
                    event_off   <= same_gain ? (dn && !up) : !gain;
                end else begin
                    frames_seen <= frames_seen + 2'd1;
                end
            end
        end
    end

endmodule
