// Real-number model of the GOUSH track-and-hold, one held value for each clock period.
`timescale 1ns / 1ps

module goush (
  input  logic clk,      // hold begins at the falling edge
  input  real  vin,      // input at the bypass edge
  input  real  slope,    // input slope at the bypass edge (V/s)
  output real  held,     // out at the read point, late in hold
  output real  sample,   // ADC capacitor once its switch has opened
  output real  noise     // the part of held drawn from the noise terms
);

  localparam int LEVELS = 7;
  localparam int SCALARS = 17;

  // PARAMETERS
  real c1, c2, c_island, c_out, c_z, c_adc;
  real gm, i_amp, a_hold;
  real q_bypass, q_gap, q_hold;
  real r_source, t_track, t_settle;
  real noise_frozen, noise_hold;
  real level [LEVELS];
  real q_tg [LEVELS];
  real r_tg [LEVELS];
  integer seed;

  // STATE
  real held_last, sample_last;
  logic first = 1'b1;

  // TABLES
  // Place of x between the levels, as the lower index and the fraction of the way to the next.
  task automatic locate(input real x, output int k, output real fraction);
    if (x <= level[0]) begin
      k = 0;
      fraction = 0.0;
    end else if (x >= level[LEVELS - 1]) begin
      k = LEVELS - 2;
      fraction = 1.0;
    end else begin
      k = 0;
      while (x > level[k + 1]) k++;
      fraction = (x - level[k]) / (level[k + 1] - level[k]);
    end
  endtask

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // PARAMETER FILE
  // Every name must appear exactly once, and a line that does not read as a name and a number stops
  // the run, so the model never runs on a default.
  initial begin : read_parameters
    string path;
    reg [8 * 16 : 1] name;  // names are read as packed text, which Icarus compares reliably
    integer file, count, found, slot;
    real value;
    logic seen [SCALARS + 3 * LEVELS];

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "goush: no +parameters=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "goush: no +seed=N");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "goush: cannot open %s", path);

    foreach (seen[k]) seen[k] = 1'b0;
    found = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "goush: %s: a line is not 'name number'", path);
      case (name)
        "c1":           begin c1 = value; slot = 0; end
        "c2":           begin c2 = value; slot = 1; end
        "c_island":     begin c_island = value; slot = 2; end
        "c_out":        begin c_out = value; slot = 3; end
        "c_z":          begin c_z = value; slot = 4; end
        "c_adc":        begin c_adc = value; slot = 5; end
        "gm":           begin gm = value; slot = 6; end
        "i_amp":        begin i_amp = value; slot = 7; end
        "a_hold":       begin a_hold = value; slot = 8; end
        "q_bypass":     begin q_bypass = value; slot = 9; end
        "q_hold":       begin q_hold = value; slot = 10; end
        "r_source":     begin r_source = value; slot = 11; end
        "t_track":      begin t_track = value; slot = 12; end
        "t_settle":     begin t_settle = value; slot = 13; end
        "noise_frozen": begin noise_frozen = value; slot = 14; end
        "noise_hold":   begin noise_hold = value; slot = 15; end
        "q_gap":        begin q_gap = value; slot = 16; end
        "level_1":      begin level[0] = value; slot = SCALARS + 0; end
        "level_2":      begin level[1] = value; slot = SCALARS + 1; end
        "level_3":      begin level[2] = value; slot = SCALARS + 2; end
        "level_4":      begin level[3] = value; slot = SCALARS + 3; end
        "level_5":      begin level[4] = value; slot = SCALARS + 4; end
        "level_6":      begin level[5] = value; slot = SCALARS + 5; end
        "level_7":      begin level[6] = value; slot = SCALARS + 6; end
        "q_tg_1":       begin q_tg[0] = value; slot = SCALARS + LEVELS + 0; end
        "q_tg_2":       begin q_tg[1] = value; slot = SCALARS + LEVELS + 1; end
        "q_tg_3":       begin q_tg[2] = value; slot = SCALARS + LEVELS + 2; end
        "q_tg_4":       begin q_tg[3] = value; slot = SCALARS + LEVELS + 3; end
        "q_tg_5":       begin q_tg[4] = value; slot = SCALARS + LEVELS + 4; end
        "q_tg_6":       begin q_tg[5] = value; slot = SCALARS + LEVELS + 5; end
        "q_tg_7":       begin q_tg[6] = value; slot = SCALARS + LEVELS + 6; end
        "r_tg_1":       begin r_tg[0] = value; slot = SCALARS + 2 * LEVELS + 0; end
        "r_tg_2":       begin r_tg[1] = value; slot = SCALARS + 2 * LEVELS + 1; end
        "r_tg_3":       begin r_tg[2] = value; slot = SCALARS + 2 * LEVELS + 2; end
        "r_tg_4":       begin r_tg[3] = value; slot = SCALARS + 2 * LEVELS + 3; end
        "r_tg_5":       begin r_tg[4] = value; slot = SCALARS + 2 * LEVELS + 4; end
        "r_tg_6":       begin r_tg[5] = value; slot = SCALARS + 2 * LEVELS + 5; end
        "r_tg_7":       begin r_tg[6] = value; slot = SCALARS + 2 * LEVELS + 6; end
        default: $fatal(1, "goush: %s: unknown parameter %0s", path, name);
      endcase
      if (seen[slot]) $fatal(1, "goush: %s: %0s given twice", path, name);
      seen[slot] = 1'b1;
      found++;
    end
    $fclose(file);
    if (found != SCALARS + 3 * LEVELS)
      $fatal(1, "goush: %s: %0d parameters, expected %0d", path, found, SCALARS + 3 * LEVELS);
    for (int k = 1; k < LEVELS; k++)
      if (level[k] <= level[k - 1]) $fatal(1, "goush: %s: levels do not rise", path);
  end

  // ONE PERIOD
  always @(negedge clk) begin : period
    real tau_track, sampled, current, offset_y;
    real q_island, q_out, c_total, loop_gain_c, shift;
    real beta, c_load, tau_hold, jump, dz, slew_time, residual;
    real fraction, r_tg_here, q_tg_here;
    int k;

    // The first period starts from a settled input.
    if (first) begin
      held_last = vin;
      sample_last = vin - q_hold / c_adc;
      first = 1'b0;
    end

    locate(vin, k, fraction);
    r_tg_here = r_tg[k] + (r_tg[k + 1] - r_tg[k]) * fraction;
    q_tg_here = q_tg[k] + (q_tg[k + 1] - q_tg[k]) * fraction;

    // Track: a first-order lag through the source and the TG, from the last held value.
    tau_track = (r_source + r_tg_here) * (c1 + c2 + c_out);
    sampled = vin - tau_track * slope + (held_last - vin) * $exp(-t_track / tau_track);

    // The amplifier sinks the tracking current of C1 and C2 through its diode connection. Its
    // square law leaves y away from VM by i/gm - i^2/(4 gm I) when the bypass opens.
    current = (c1 + c2) * slope;
    offset_y = current / gm - current * current / (4.0 * gm * i_amp);

    // Hold: the island keeps its charge from the bypass edge. out keeps the charge it has when the
    // TG opens, which is the TG's own, the charge the TG carried while the amplifier answered the
    // island's step, and then the ADC capacitor's last sample. The amplifier sets z = VM - a (y - VM).
    // Solved for out, this is equation (1) for the island's charge and equation (2) for out's.
    q_island = q_bypass + c_island * offset_y;
    q_out = q_tg_here + q_gap + c_adc * (sample_last - sampled);
    c_total = c1 + c2 + c_out + c_adc;
    loop_gain_c = c1 * a_hold - c2;
    shift = (q_out - loop_gain_c * q_island / c_island) / (c_total + loop_gain_c * c2 / c_island);

    // Settling of the ADC capacitor's step: one pole of the hold loop, after slewing where z
    // must move faster than the amplifier's current allows.
    beta = c1 * c2 / (c_island * c_total - c2 * c2);
    c_load = c_z + c1 - c1 * c1 * c_island / (c_island * c_total - c2 * c2);
    tau_hold = c_load / (gm * beta);
    jump = c_adc * (sample_last - sampled) / c_total;
    dz = c_adc * (sample_last - sampled) / c1;
    slew_time = (dz < 0 ? -dz : dz) * c_load / i_amp - tau_hold;
    if (slew_time < 0) slew_time = 0;
    residual = jump * $exp(-(t_settle - slew_time) / tau_hold);

    // Noise frozen at the bypass edge and the amplifier's noise in hold, both from .noise.
    noise = noise_frozen * gauss() + noise_hold * gauss();

    held = sampled + shift + residual + noise;
    sample = held - q_hold / c_adc;
    held_last = held;
    sample_last = sample;
  end

endmodule
