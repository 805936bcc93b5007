// Pixel model testbench
`timescale 1ns / 1ps

module model_tb;

  logic tx_barrier = 1'b1, tx_transfer = 1'b0, rst = 1'b0, flush = 1'b0, ovf = 1'b1, tp = 1'b0;
  logic enfe = 1'b0, enrd = 1'b0, smp1 = 1'b0, smp2 = 1'b0, phi1_n = 1'b1;
  logic vth_up = 1'b0, vth_down = 1'b0, vth_hys = 1'b0;
  logic sat = 1'b0, load_n = 1'b1, az = 1'b0, azi_n = 1'b1;
  logic stb_up = 1'b0, stb_dn = 1'b0, stb_sata = 1'b0, stb_satb = 1'b0;
  logic cpy = 1'b0, store = 1'b0, clr = 1'b0;
  real photocurrent = 0.0;
  logic up, dn, gain, gain_prev;
  real fd_out;

  fujev_pixel_model pixel (
    .tx_barrier, .tx_transfer, .rst, .flush, .ovf, .tp, .enfe, .enrd, .smp1, .smp2,
    .phi1_n, .vth_up, .vth_down, .vth_hys, .sat, .load_n, .az, .azi_n,
    .stb_up, .stb_dn, .stb_sata, .stb_satb, .cpy, .store, .clr,
    .photocurrent, .up, .dn, .gain, .gain_prev, .fd_out
  );

  localparam real FRAME_US = 1000.0;
  localparam real LIGHT_START_US = 12.0;
  localparam real LIGHT_US = 986.0;

  real frame_start_us = 2.0;
  integer draw_state = 1;
  real buf_decided;
  real decision;

  // go to a time within the current frame
  task automatic at(input real time_us);
    #((frame_start_us + time_us) * 1000.0 - $realtime);
  endtask

  // Run one frame of the datasheet's timing. The light current lasts from
  // 12 us for 986 us, inside the integration that the next frame reads.
  task automatic frame(input real light_fc, input logic test_mode, input logic pulse);
    at(0.0);
    ovf = 1'b0;
    enfe = 1'b1;
    at(0.1);
    if (!test_mode) begin
      tx_barrier = 1'b0;
      tx_transfer = 1'b1;
    end
    at(2.0);
    tx_transfer = 1'b0;
    tx_barrier = 1'b1;
    at(2.5);
    if (test_mode) tp = pulse;
    at(3.0);
    smp1 = 1'b1;
    at(4.9);
    smp1 = 1'b0;
    at(5.0);
    ovf = 1'b1;
    tx_barrier = 1'b0;
    tx_transfer = 1'b1;
    at(6.0);
    tx_transfer = 1'b0;
    tx_barrier = 1'b1;
    at(7.0);
    smp2 = 1'b1;
    at(8.9);
    smp2 = 1'b0;
    at(9.0);
    enfe = 1'b0;
    at(9.5);
    rst = 1'b1;
    flush = 1'b1;
    tx_barrier = 1'b0;
    tx_transfer = 1'b1;
    at(10.0);
    tp = 1'b0;
    at(10.5);
    flush = 1'b0;
    at(10.6);
    tx_transfer = 1'b0;
    tx_barrier = 1'b1;
    at(11.5);
    rst = 1'b0;
    at(LIGHT_START_US);
    photocurrent = light_fc * 1e-15 / (LIGHT_US * 1e-6);
    at(15.0);
    enrd = 1'b1;
    cpy = 1'b1;
    at(15.2);
    cpy = 1'b0;
    at(20.0);
    buf_decided = pixel.buf_level();
    decision = pixel.comparator_input() - pixel.ref_level(0.0) + pixel.offset - pixel.decision_offset;
    vth_up = 1'b1;
    at(20.8);
    stb_up = 1'b1;
    at(21.0);
    stb_up = 1'b0;
    at(21.2);
    vth_up = 1'b0;
    at(21.5);
    vth_down = 1'b1;
    at(22.8);
    stb_dn = 1'b1;
    at(23.0);
    stb_dn = 1'b0;
    at(23.2);
    vth_down = 1'b0;
    at(23.5);
    clr = 1'b1;
    at(24.0);
    sat = 1'b1;
    at(24.2);
    load_n = 1'b0;
    at(25.0);
    load_n = 1'b1;
    at(26.0);
    stb_sata = 1'b1;
    at(26.2);
    stb_sata = 1'b0;
    at(26.5);
    vth_hys = 1'b1;
    at(27.8);
    stb_satb = 1'b1;
    at(28.0);
    stb_satb = 1'b0;
    at(28.2);
    vth_hys = 1'b0;
    at(28.5);
    sat = 1'b0;
    at(28.6);
    clr = 1'b0;
    at(29.0);
    store = 1'b1;
    phi1_n = 1'b0;
    az = 1'b1;
    azi_n = 1'b0;
    at(32.0);
    phi1_n = 1'b1;
    at(32.5);
    az = 1'b0;
    at(33.0);
    azi_n = 1'b1;
    at(34.5);
    store = 1'b0;
    at(35.0);
    enrd = 1'b0;
    at(LIGHT_START_US + LIGHT_US);
    photocurrent = 0.0;
    frame_start_us += FRAME_US;
  endtask

  // print the frame's decision
  task automatic report(input integer index);
    $display("frame %0d fd_out_mv %0.4f buf_v %0.5f up %0d dn %0d gain %0d gain_prev %0d decision_mv %0.4f",
             index, fd_out * 1e3, buf_decided, up, dn, gain, gain_prev, decision * 1e3);
  endtask

  // Sequence mode: one light charge (fC) a line, read by the frame that
  // follows its integration. Draw mode: seeded offsets and noise in darkness.
  // Static mode: noise and shot noise over a run of frames at one light.
  initial begin : run
    string path;
    integer file, count, frames, draws, draw, seed;
    real charges [0:63];
    real value, sigma, mean, light;
    frames = 0;
    if ($value$plusargs("light=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("model_tb: cannot read %0s", path);
        $fatal(1);
      end
      while (!$feof(file) && frames < 64) begin
        count = $fscanf(file, "%f\n", value);
        if (count != 1) begin
          $display("model_tb: garbled light file %0s", path);
          $fatal(1);
        end
        charges[frames] = value;
        frames++;
      end
      $fclose(file);
      frame(charges[0], 1'b0, 1'b0);
      for (int k = 0; k < frames; k++) begin
        frame(k + 1 < frames ? charges[k + 1] : 0.0, 1'b0, 1'b0);
        report(k);
      end
    end else if ($value$plusargs("draws=%d", draws)) begin
      if (!$value$plusargs("offset_mean=%f", mean)) mean = pixel.decision_offset;
      if (!$value$plusargs("offset_sigma=%f", sigma)) sigma = 0.0;
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      pixel.noise_on = 1.0;
      draw_state = seed;
      for (draw = 0; draw < draws; draw++) begin
        pixel.seed = seed + 7919 * draw;
        pixel.decision_offset = mean + sigma * gaussian();
        for (int k = 0; k < 3; k++) begin
          frame(0.0, 1'b0, 1'b0);
          if (k == 2) report(draw);
        end
      end
    end else if ($value$plusargs("static=%f", light)) begin
      if (!$value$plusargs("frames=%d", frames)) frames = 100;
      if ($value$plusargs("seed=%d", seed)) begin
        pixel.seed = seed;
        pixel.shot_seed = seed + 104729;
      end
      pixel.noise_on = 1.0;
      for (int k = 0; k < frames + 2; k++) begin
        frame(light, 1'b0, 1'b0);
        if (k >= 2) report(k - 2);
      end
    end else begin
      $display("model_tb: give +light=FILE, +draws=N or +static=FC");
      $fatal(1);
    end
    $display("protocol_errors %0d", pixel.protocol_errors);
    $finish;
  end

  function automatic real gaussian();
    real u1, u2;
    u1 = (real'($random(draw_state) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = real'($random(draw_state) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endmodule
