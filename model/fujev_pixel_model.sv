// Fujev pixel model
`timescale 1ns / 1ps

module fujev_pixel_model (
  input  logic tx_barrier,
  input  logic tx_transfer,
  input  logic rst,
  input  logic flush,
  input  logic ovf,
  input  logic tp,
  input  logic enfe, enrd,
  input  logic smp1, smp2,
  input  logic phi1_n,
  input  logic vth_up, vth_down, vth_hys,
  input  logic sat, load_n, az, azi_n,
  input  logic stb_up, stb_dn, stb_sata, stb_satb,
  input  logic cpy, store, clr,
  input  real  photocurrent,
  output logic up, dn, gain, gain_prev,
  output real  fd_out
);

  // Defaults come from the model bench at tt in the .ci/run of commit
  // aa56d85 (signoff run signoff/fujev.toml), schematic blocks with the
  // extracted core. A bench overrides any of them from a file named by
  // +fujev_model_params=FILE, one "name value" a line.

  // front end
  real c_fd = 1.2746e-14;         // FD alone (F)
  real c_s = 1e-13;               // overflow capacitor CS (F)
  real c_pd = 1.1523e-14;         // photodiode, for its transfer noise (F)
  real c_t = 2.6838e-15;          // test capacitor from TP (F)
  real tp_step = 0.136;           // TP level while tp is high (V)
  real dark_current = 1.4443e-14; // photodiode dark current (A)
  real full_well = 7.773e-15;     // photodiode charge where S1 starts to spill (C)
  real fd_swing = 1.0585;         // FD swing to the anti-blooming clamp (V)
  real fd_curvature = 0.048044;   // S1's bend, per volt of FD swing

  // read chain, referred to BUF
  real sf1_gain = 0.85816;
  real sf2_gain = 0.99006;
  real buf_zero_s1 = 2.4145;      // BUF with no charge on FD alone (V)
  real buf_zero_s2 = 2.554;       // BUF with no charge on FD and CS (V)
  real buf_parked = 3.0;          // BUF from a sample of the parked SF1OUT (V)
  real memory_droop = 0.39448;    // memory drift at BUF while held (V/s)

  // subtraction amplifier and comparator
  real fd_gain = 0.98817;
  real v_star = 1.8885;           // OUT as AZ opens (V)
  real out_settle = 0.0003392;    // OUT's shift across the gated interval (V)
  real out_swing = 0.24827;       // OUT's linear swing either side of V* (V)
  real offset = 0.0083809;        // REF minus OUT as AZ opens (V)
  real decision_offset = 0.0;     // input-referred offset of the event decision (V)
  real vth_coupling = 0.80912;    // REF per volt of VTH
  real vth_step = 0.0148;         // VTH event step (V)
  real hys_step = 0.080;          // VTH hysteresis step (V)
  real vsat = 1.93;               // VSAT level (V)
  // BUF - VSAT at which the gain decision flips with REF loaded from VSAT,
  // at strobe A and at strobe B after the hysteresis step, measured on the
  // core (benches/model/gain.sp): the OTA's balance at the loaded REF is not
  // the one stored at V*, and the OTA's output-to-REF capacitor divides any
  // change of REF after the load opens by one plus its loop gain. The
  // defaults come from an early search at tt with VSAT fixed at 2.16 V; the
  // model bench sets both from its own search at each corner
  real sat_flip_a = -0.0074;      // (V)
  real sat_flip_b = 0.0125;       // (V)
  real x_drift = 0.083669;        // OUT drift from the leakage into X (V/s)
  real ref_drift = -0.00054659;   // REF drift (V/s)

  // noise, sampled once per event
  real noise_on = 0.0;
  real temperature = 300.15;      // K
  real c_memory = 9.997e-14;      // CS1, CS2 (F)
  real c_x = 2.1188e-13;          // C1 and C2 on X (F)
  real c_feedback = 1.021e-13;    // C2 (F)
  real c_ref = 1.2288e-13;        // CREF with REF's parasitics (F)
  real sf1_noise = 0.00032258;    // SF1 as sampled on the memory, rms (V)
  real sf2_noise = 0.00026173;    // SF2 at one read of BUF, rms (V)
  real amp_noise = 0.00039334;    // amplifier at OUT in the decision, rms (V)
  integer seed = 1;
  integer shot_seed = 2;          // photon and dark shot noise, drawn apart

  // REF's kick from the comparator's output and OUT's coupling, against
  // OUT's move from its level as AZ opened (V against V); the defaults are
  // the model bench's table at tt, where the OTA's output-to-REF capacitor
  // makes REF follow OUT until the OTA's output meets a rail
  int kick_points = 11;
  real kick_u [0:23] = '{-0.24782, -0.09884, -0.04931, -0.02452, -0.00969, 0.00028, 0.01009, 0.02499,
                         0.0497, 0.09926, 0.24821, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
  real kick_v [0:23] = '{-0.07478, -0.06282, -0.04298, -0.02283, -0.01022, -0.00162, 0.00686, 0.01976,
                         0.04095, 0.07148, 0.07883, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};

  int protocol_errors = 0;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ELECTRON = 1.602176634e-19;

  // state
  real t_last = 0.0;
  real current = 0.0;
  real q_pd = 0.0;                // collected in the photodiode
  real q_fd = 0.0;                // signal charge on FD alone
  real q_cs = 0.0;                // signal charge on CS
  real mem1 = 0.0, mem2 = 0.0;    // held samples, at BUF
  real t_mem1 = 0.0, t_mem2 = 0.0;
  real buf_noise = 0.0;
  real x_buf = 0.0;               // BUF stored on X
  real t_x = 0.0;
  real x_noise = 0.0;
  real amp_now = 0.0;
  real settle_now = 0.0;
  real out_az = 0.0;
  real ref_held = 0.0;
  real vth_held = 0.0;
  real t_ref = 0.0;
  logic ref_loaded = 1'b0;        // REF last set by the VSAT load, not by AZ
  real t_ovf_open = -1.0;
  logic [4:0] last_conflicts = '0;

  logic last_tx_transfer = 1'b0, last_rst = 1'b0, last_ovf = 1'b0, last_tp = 1'b0;
  logic last_smp1 = 1'b0, last_smp2 = 1'b0, last_enrd = 1'b0, last_phi1_n = 1'b1;
  logic last_az = 1'b0, last_azi_n = 1'b1, last_load_n = 1'b1, last_store = 1'b0;
  logic last_vth_up = 1'b0, last_vth_down = 1'b0, last_vth_hys = 1'b0;
  logic last_stb_up = 1'b0, last_stb_dn = 1'b0, last_stb_sata = 1'b0, last_stb_satb = 1'b0;

  // read parameters
  initial begin : load_parameters
    string path, name;
    real value;
    integer file, count;
    up = 1'b0;
    dn = 1'b0;
    gain = 1'b0;
    gain_prev = 1'b0;
    fd_out = 0.0;
    if ($value$plusargs("fujev_model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("fujev_pixel_model: cannot read parameter file %0s", path);
        $fatal(1);
      end
      while (!$feof(file)) begin
        count = $fscanf(file, "%s %f\n", name, value);
        if (count == 2) set_parameter(name, value);
        else if (count > 0) begin
          $display("fujev_pixel_model: garbled line in %0s", path);
          $fatal(1);
        end
      end
      $fclose(file);
    end
    ref_held = v_star + offset;
  end

  // Icarus mishandles a case on strings, so the names are compared in turn
  task automatic set_parameter(input string name, input real value);
    int index;
    if (name == "c_fd") c_fd = value;
    else if (name == "c_s") c_s = value;
    else if (name == "c_pd") c_pd = value;
    else if (name == "c_t") c_t = value;
    else if (name == "tp_step") tp_step = value;
    else if (name == "dark_current") dark_current = value;
    else if (name == "full_well") full_well = value;
    else if (name == "fd_swing") fd_swing = value;
    else if (name == "fd_curvature") fd_curvature = value;
    else if (name == "sf1_gain") sf1_gain = value;
    else if (name == "sf2_gain") sf2_gain = value;
    else if (name == "buf_zero_s1") buf_zero_s1 = value;
    else if (name == "buf_zero_s2") buf_zero_s2 = value;
    else if (name == "buf_parked") buf_parked = value;
    else if (name == "memory_droop") memory_droop = value;
    else if (name == "fd_gain") fd_gain = value;
    else if (name == "v_star") v_star = value;
    else if (name == "out_settle") out_settle = value;
    else if (name == "out_swing") out_swing = value;
    else if (name == "offset") offset = value;
    else if (name == "decision_offset") decision_offset = value;
    else if (name == "vth_coupling") vth_coupling = value;
    else if (name == "vth_step") vth_step = value;
    else if (name == "hys_step") hys_step = value;
    else if (name == "vsat") vsat = value;
    else if (name == "sat_flip_a") sat_flip_a = value;
    else if (name == "sat_flip_b") sat_flip_b = value;
    else if (name == "x_drift") x_drift = value;
    else if (name == "ref_drift") ref_drift = value;
    else if (name == "noise_on") noise_on = value;
    else if (name == "temperature") temperature = value;
    else if (name == "c_memory") c_memory = value;
    else if (name == "c_x") c_x = value;
    else if (name == "c_feedback") c_feedback = value;
    else if (name == "c_ref") c_ref = value;
    else if (name == "sf1_noise") sf1_noise = value;
    else if (name == "sf2_noise") sf2_noise = value;
    else if (name == "amp_noise") amp_noise = value;
    else if (name == "seed") seed = integer'(value);
    else if (name == "shot_seed") shot_seed = integer'(value);
    else if (name == "kick_points") kick_points = int'(value);
    else if ($sscanf(name, "kick_u_%d", index) == 1 && index >= 0 && index < 24) kick_u[index] = value;
    else if ($sscanf(name, "kick_v_%d", index) == 1 && index >= 0 && index < 24) kick_v[index] = value;
    else begin
      $display("fujev_pixel_model: unknown parameter %0s", name);
      $fatal(1);
    end
  endtask

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real gaussian(input real sigma);
    real u1, u2;
    if (noise_on == 0.0) return 0.0;
    u1 = (real'($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = real'($random(seed) & 32'h7fffffff) / 2147483648.0;
    return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Shot noise of a collected charge, a Gaussian of variance q Q. Its own
  // seed keeps the circuit's draws unchanged by the light.
  function automatic real shot(input real charge);
    real u1, u2;
    if (noise_on == 0.0 || charge <= 0.0) return 0.0;
    u1 = (real'($random(shot_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = real'($random(shot_seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(ELECTRON * charge) * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic protocol_error(input string what);
    protocol_errors++;
    $display("fujev_pixel_model: protocol error: %0s at %0.3f us", what, $realtime * 1e-3);
  endtask

  // levels
  function automatic real vth_level(input logic step_up, step_down, step_hys);
    return (step_up ? vth_step : 0.0) - (step_down ? vth_step : 0.0) + (step_hys ? hys_step : 0.0);
  endfunction

  function automatic real chain();
    real swing;
    if (!enfe) return buf_parked;
    if (ovf) return buf_zero_s2 - sf1_gain * sf2_gain * (q_fd + q_cs) / (c_fd + c_s);
    swing = q_fd / c_fd;
    return buf_zero_s1 - sf1_gain * sf2_gain * (swing + fd_curvature * swing * swing);
  endfunction

  function automatic logic select_s2();
    return !clr && (store ? gain : gain_prev);
  endfunction

  function automatic real buf_level();
    real t = now();
    if (!enrd) return 0.0;
    if (select_s2()) return mem2 + memory_droop * (t - t_mem2) + buf_noise;
    return mem1 + memory_droop * (t - t_mem1) + buf_noise;
  endfunction

  function automatic real out_level();
    real v;
    if (!enrd) return 0.0;
    if (!phi1_n) return v_star;
    v = v_star + x_noise + amp_now + settle_now - fd_gain * (buf_level() - x_buf)
        + x_drift * (now() - t_x);
    if (v > v_star + out_swing) v = v_star + out_swing;
    if (v < v_star - out_swing) v = v_star - out_swing;
    return v;
  endfunction

  function automatic real comparator_input();
    return sat ? buf_level() : out_level();
  endfunction

  function automatic real kick(input real move);
    int i;
    if (kick_points < 2) return 0.0;
    for (i = 1; i < kick_points - 1; i++) if (move < kick_u[i]) break;
    return kick_v[i - 1] + (kick_v[i] - kick_v[i - 1]) * (move - kick_u[i - 1]) / (kick_u[i] - kick_u[i - 1]);
  endfunction

  // REF without the kick of the comparator's own output, which the
  // decision sees
  function automatic real ref_level(input real vth);
    if (!load_n) return vsat;
    if (az) return comparator_input() + offset;
    return ref_held + vth_coupling * (vth - vth_held) + ref_drift * (now() - t_ref) + kick(0.0);
  endfunction

  // REF as a probe reads it while the comparator decides on OUT
  function automatic real ref_probed(input real vth);
    if (!load_n || az || sat) return ref_level(vth);
    return ref_level(vth) - kick(0.0) + kick(out_level() - out_az);
  endfunction

  // The auto-zero stores the OTA's own offset with REF, so the decision adds
  // it back. The inverter is cut off at its header while ENRD is low, and
  // the level shifter is then taken to read high.
  // With REF loaded from VSAT and BUF at the input, the decision is BUF
  // against VSAT plus the flip measured for the strobe, A at VTH's rest and B
  // with its hysteresis step.
  function automatic logic cmp();
    if (!enrd) return 1'b1;
    if (ref_loaded && load_n && sat && !az)
      return buf_level() - vsat > (vth_hys ? sat_flip_b : sat_flip_a);
    return comparator_input() - ref_level(vth_level(vth_up, vth_down, vth_hys)) + offset
           > decision_offset;
  endfunction

  // integrate the photodiode and spill over its barrier, with the lines as
  // they stood over the interval
  task automatic advance(input logic transfer_on, input logic ovf_on, input logic rst_on);
    real t = now();
    real collected, excess, limit;
    collected = (current + dark_current) * (t - t_last);
    q_pd += collected + shot(collected);
    t_last = t;
    if (!transfer_on && q_pd > full_well) begin
      excess = q_pd - full_well;
      q_pd = full_well;
      if (ovf_on) begin
        q_fd += excess * c_fd / (c_fd + c_s);
        q_cs += excess * c_s / (c_fd + c_s);
      end else q_fd += excess;
    end
    if (rst_on) begin
      q_fd = 0.0;
      q_cs = 0.0;
    end
    limit = fd_swing * (ovf_on ? c_fd + c_s : c_fd);
    if (ovf_on && q_fd + q_cs > limit) begin
      q_fd = limit * c_fd / (c_fd + c_s);
      q_cs = limit * c_s / (c_fd + c_s);
    end else if (!ovf_on && q_fd > limit) q_fd = limit;
  endtask

  always @(tx_barrier or tx_transfer or rst or flush or ovf or tp or enfe or enrd
           or smp1 or smp2 or phi1_n or vth_up or vth_down or vth_hys or sat or load_n
           or az or azi_n or stb_up or stb_dn or stb_sata or stb_satb or cpy or store
           or clr or photocurrent) begin : react
    real noise, total;
    logic [4:0] conflicts;
    advance(last_tx_transfer, last_ovf, last_rst);
    current = photocurrent;

    // check the protocol, once as each conflict starts
    conflicts = {tx_barrier && tx_transfer,
                 int'(vth_up) + int'(vth_down) + int'(vth_hys) > 1,
                 smp1 && smp2,
                 az && !load_n,
                 store && (vth_up != last_vth_up || vth_down != last_vth_down
                           || vth_hys != last_vth_hys)};
    if (conflicts[4] && !last_conflicts[4]) protocol_error("TX barrier and transfer selected together");
    if (conflicts[3] && !last_conflicts[3]) protocol_error("more than one VTH step selected");
    if (conflicts[2] && !last_conflicts[2]) protocol_error("SMP1 and SMP2 on together");
    if (conflicts[1] && !last_conflicts[1]) protocol_error("REF loaded from VSAT during AZ");
    if (conflicts[0]) protocol_error("VTH stepped during STORE");
    last_conflicts = conflicts;

    // A transfer that starts within a cycle of OVF opening can lead it on
    // the array's lines and spill S1's charge into CS.
    if (last_ovf && !ovf) begin
      t_ovf_open = now();
      if (tx_transfer) protocol_error("OVF opened during a transfer");
    end
    if (tx_transfer && !last_tx_transfer && !ovf && t_ovf_open >= 0.0 && now() - t_ovf_open < 99e-9)
      protocol_error("TX transfer started within a cycle of OVF opening");

    // move the photodiode's charge as the transfer ends; with RST on this
    // resets the photodiode, or floods it if the flush is still on
    if (last_tx_transfer && !tx_transfer) begin
      if (rst) q_pd = flush ? full_well : gaussian($sqrt(BOLTZMANN * temperature * c_pd));
      else if (ovf) begin
        q_fd += q_pd * c_fd / (c_fd + c_s);
        q_cs += q_pd * c_s / (c_fd + c_s);
        q_pd = 0.0;
      end else begin
        q_fd += q_pd;
        q_pd = 0.0;
      end
      advance(tx_transfer, ovf, rst);
    end

    // split FD from CS, with the switch's partition noise
    if (last_ovf && !ovf) begin
      total = q_fd + q_cs;
      q_fd = total * c_fd / (c_fd + c_s)
             + gaussian($sqrt(BOLTZMANN * temperature * c_fd * c_s / (c_fd + c_s)));
      q_cs = total - q_fd;
    end

    // reset noise as RST opens
    if (last_rst && !rst) begin
      noise = gaussian($sqrt(BOLTZMANN * temperature * (ovf ? c_fd + c_s : c_fd)));
      q_fd = ovf ? noise * c_fd / (c_fd + c_s) : noise;
      q_cs = ovf ? noise * c_s / (c_fd + c_s) : 0.0;
    end

    // couple the test pulse onto FD
    if (tp != last_tp && !rst) begin
      total = (tp ? -1.0 : 1.0) * c_t * tp_step;
      q_fd += ovf ? total * c_fd / (c_fd + c_s) : total;
      q_cs += ovf ? total * c_s / (c_fd + c_s) : 0.0;
    end

    // sample the memory
    if (smp1 || last_smp1) begin
      mem1 = chain();
      t_mem1 = now();
    end
    if (smp2 || last_smp2) begin
      mem2 = chain();
      t_mem2 = now();
    end
    if (last_smp1 && !smp1) begin
      if (!enfe) protocol_error("SMP1 opened while ENFE is low");
      mem1 += sf2_gain * gaussian($sqrt(sf1_noise ** 2 + BOLTZMANN * temperature / c_memory));
    end
    if (last_smp2 && !smp2) begin
      if (!enfe) protocol_error("SMP2 opened while ENFE is low");
      mem2 += sf2_gain * gaussian($sqrt(sf1_noise ** 2 + BOLTZMANN * temperature / c_memory));
    end

    // draw the followers' and amplifier's noise for each read phase
    if ((enrd && !last_enrd) || (store && !last_store)) buf_noise = gaussian(sf2_noise);
    if (enrd && !last_enrd) begin
      amp_now = gaussian(amp_noise);
      settle_now = out_settle;
    end

    // keep BUF on X as the amplifier's reset opens
    if (!last_phi1_n && phi1_n) begin
      if (!enrd) protocol_error("PHI1 opened while ENRD is low");
      amp_now = 0.0;
      settle_now = 0.0;
      x_buf = buf_level();
      t_x = now();
      x_noise = gaussian($sqrt(BOLTZMANN * temperature * c_x) / c_feedback);
    end

    // keep REF as AZ opens, or as the VSAT load opens
    if (last_az && !az) begin
      if (!phi1_n) protocol_error("AZ opened before PHI1");
      out_az = comparator_input();
      ref_held = out_az + offset + gaussian($sqrt(BOLTZMANN * temperature / c_ref));
      vth_held = vth_level(vth_up, vth_down, vth_hys);
      t_ref = now();
      ref_loaded = 1'b0;
    end
    if (!last_load_n && load_n) begin
      ref_loaded = 1'b1;
      ref_held = vsat;
      vth_held = vth_level(vth_up, vth_down, vth_hys);
      t_ref = now();
    end
    if (!last_azi_n && azi_n && az) protocol_error("inverter auto-zero opened before AZ");

    // hold the frame difference as VTH first steps
    if (vth_up && !last_vth_up)
      fd_out = out_level() - ref_probed(vth_level(1'b0, last_vth_down, last_vth_hys));

    // latches
    if (!enrd && ((stb_up && !last_stb_up) || (stb_dn && !last_stb_dn)
                  || (stb_sata && !last_stb_sata) || (stb_satb && !last_stb_satb)))
      protocol_error("latch strobe while ENRD is low");
    if (stb_up) up = cmp();
    if (stb_dn) dn = !cmp();
    if ((stb_sata && !gain_prev) || (stb_satb && gain_prev)) gain = !cmp();
    if (cpy) gain_prev = gain;

    last_tx_transfer = tx_transfer;
    last_rst = rst;
    last_ovf = ovf;
    last_tp = tp;
    last_smp1 = smp1;
    last_smp2 = smp2;
    last_enrd = enrd;
    last_phi1_n = phi1_n;
    last_az = az;
    last_azi_n = azi_n;
    last_load_n = load_n;
    last_store = store;
    last_vth_up = vth_up;
    last_vth_down = vth_down;
    last_vth_hys = vth_hys;
    last_stb_up = stb_up;
    last_stb_dn = stb_dn;
    last_stb_sata = stb_sata;
    last_stb_satb = stb_satb;
  end

endmodule
