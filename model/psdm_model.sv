// Real-number model of the passive switched-capacitor sigma-delta modulator, stepped phase by phase.
`timescale 1ns/1ps

module psdm_model #(
  // SUPPLY AND TIMING
  parameter real vdd = 1.8,
  parameter real p1a_ns = 60.0,          // rising CLK edge to the decision (end of P1A)
  parameter real decision_ns = 10.0,     // decision to the DOUT edge

  // CAPACITANCE OF EACH NODE TO THE NETS OUTSIDE ITS CHARGE-SHARING GROUP, F
  parameter real c1 = 10.5e-12,
  parameter real c2 = 10.5e-12,
  parameter real c_in = 1.0e-12,         // input units with their plate's wiring
  parameter real c_fb = 1.0e-12,
  parameter real c_r2 = 0.1e-12,

  // COMPARATOR, V AT V2
  parameter real trip = 0.0,             // trip point less VREF
  parameter real vref_shift = 0.0,       // VREF at a decision less VDD/2, pumped by the pair's kick
  parameter real hysteresis = 0.0,       // up trip less down trip
  parameter real dead_zone = 0.0,        // below this overdrive the last decision stays
  parameter real comparator_noise = 0.0, // rms, an estimate from .noise

  // PLATES AFTER THEIR GATES OPEN, V
  // The input units hold VIN + in_error(x), x = VIN - VDD/2, as read by the settling bench, and
  // in_error_fb more with FB high (less with FB low): the feedback gate's charge as it opens reaches
  // the input plate through the 35 fF between the plates.
  parameter real in_error0 = 0.0,
  parameter real in_error1 = 0.0,
  parameter real in_error2 = 0.0,
  parameter real in_error3 = 0.0,
  parameter real in_error_fb = 0.0,
  parameter real in_fit_low = 0.0,       // VIN range of the levels that the fit was made over
  parameter real in_fit_high = 0.0,
  parameter real fb_error_high = 0.0,    // feedback units less VDD
  parameter real fb_error_low = 0.0,     // feedback units less VSS
  // A gate takes its channel from the nodes that it joins and gives it back, split, as it opens.
  // Each step is read across the opening, so the shared node first loses the sum of them.
  parameter real r2_step = 0.0,          // R2 plate step as its P1A gate opens
  parameter real v2_step = 0.0,          // V2 step as the same gate opens
  parameter real p2_step_v1 = 0.0,       // steps as the P2 gates open
  parameter real p2_step_in = 0.0,
  parameter real p2_step_fb = 0.0,
  parameter real p2_step_r2 = 0.0,

  // LEAKAGE OF THE OPEN GATES INTO THE V1 SIDE, A, AVERAGED OVER THE PERIOD
  // The input gates' current against x = VIN - V1 is a table of "x current" lines, because it
  // rises exponentially as a PMOS nears its threshold and no low-order polynomial follows it.
  // The feedback gates see FB at a rail, and the R2 gates carry leak_r2 (V2 - V1) from C2.
  parameter string leak_in_table = "",
  parameter real leak_fb_high = 0.0,
  parameter real leak_fb_low = 0.0,
  parameter real leak_r2 = 0.0,          // S

  // COUPLED CHARGE
  parameter real r2_coupled = 0.0,       // C carried from the V1 side to C2 by the R2 plate each period
  parameter real r2_coupled_in = 0.0,    // F to the input plate, which brings r2_coupled_in (VIN - V1) in P1A
  parameter real v2_held_high = 0.0,     // F from V2 to the held nets that are high after a one
  parameter real v2_held_low = 0.0,      // F from V2 to the held nets that are high after a zero
  parameter real start_charge = 0.0,     // C that the first evaluation takes from V2, once

  // NOISE
  parameter real kelvin = 300.15,
  parameter bit  noise = 1'b1,
  parameter int  seed = 1
) (
  input  logic clk,                      // P1 while high
  input  real  vin,
  output logic dout,
  output logic doutb
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real FIT_TOLERANCE = 1.0e-3;  // V, the printed levels' rounding and more

  real v1, v2;                           // C1 and C2
  real plate_in, plate_fb, plate_r2;
  real shared, fb_level, overdrive, threshold, r2_leak;
  real period_ns, last_rise_ns;
  logic decision, decided;               // decided: VREF has taken a kick
  int state;

  // A draw of kT/C noise, or of the comparator's, in V
  function automatic real gaussian(input real sigma);
    if (!noise || sigma == 0.0) return 0.0;
    return sigma * $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real ktc(input real capacitance);
    return gaussian($sqrt(BOLTZMANN * kelvin / capacitance));
  endfunction

  function automatic real in_error(input real level);
    real x;
    x = level - vdd / 2;
    return in_error0 + x * (in_error1 + x * (in_error2 + x * in_error3));
  endfunction

  // INPUT LEAKAGE TABLE
  // Between two points of one sign the current is interpolated on its logarithm, because it grows
  // exponentially toward the ends and a straight line between points overstates it. Where the
  // sign changes, or a point is under the printed resolution, it is linear. The table is held at
  // its ends.
  localparam real LEAK_RESOLUTION = 1.0e-18;

  real leak_x [0:63];
  real leak_current [0:63];
  int leak_points;

  function automatic real leak_in(input real x);
    real low, high, fraction;
    if (leak_points == 0) return 0.0;
    if (x <= leak_x[0]) return leak_current[0];
    for (int point = 1; point < leak_points; point++)
      if (x <= leak_x[point]) begin
        low = leak_current[point - 1];
        high = leak_current[point];
        fraction = (x - leak_x[point - 1]) / (leak_x[point] - leak_x[point - 1]);
        if (low * high > 0.0 && (low > 0.0 ? low : -low) > LEAK_RESOLUTION
            && (high > 0.0 ? high : -high) > LEAK_RESOLUTION)
          return low * $pow(high / low, fraction);
        return low + fraction * (high - low);
      end
    return leak_current[leak_points - 1];
  endfunction

  task automatic read_leak_table;
    int file, found;
    string line;
    real x, current;
    leak_points = 0;
    if (leak_in_table == "") return;
    file = $fopen(leak_in_table, "r");
    if (file == 0) $fatal(1, "psdm_model: cannot read %s", leak_in_table);
    while ($fgets(line, file) != 0) begin
      if (line == "\n" || line == "") continue;
      found = $sscanf(line, "%f %f", x, current);
      if (found != 2) $fatal(1, "psdm_model: %s holds a line that is not 'x current': %s", leak_in_table, line);
      if (leak_points == 64) $fatal(1, "psdm_model: %s holds more than 64 points", leak_in_table);
      if (leak_points > 0 && x <= leak_x[leak_points - 1]) $fatal(1, "psdm_model: %s is not in rising x", leak_in_table);
      leak_x[leak_points] = x;
      leak_current[leak_points] = current;
      leak_points++;
    end
    $fclose(file);
    if (leak_points < 2) $fatal(1, "psdm_model: %s holds fewer than two points", leak_in_table);
  endtask

  // START AT VREF
  initial begin
    read_leak_table();
    state = seed;
    v1 = vdd / 2;
    v2 = vdd / 2;
    plate_in = vdd / 2;
    plate_fb = vdd / 2;
    plate_r2 = vdd / 2;
    decision = 1'b0;
    decided = 1'b0;
    dout = 1'b0;
    doutb = 1'b1;
    period_ns = 0.0;
    last_rise_ns = -1.0;
  end

  // P1A AND P1B
  always @(posedge clk) begin
    if (last_rise_ns >= 0.0) period_ns = $realtime - last_rise_ns;
    last_rise_ns = $realtime;

    // P1A: the R2 plate, holding V1 of the last P2, shares with C2
    // The input plate's coupling charge comes from VIN, and in P2 both plates join V1, so it is not
    // taken back there as the phase lines' charge is.
    shared = (c2 * v2 + c_r2 * plate_r2 + r2_coupled + r2_coupled_in * (vin - v1)) / (c2 + c_r2) + ktc(c2 + c_r2);
    shared = shared - (c2 * v2_step + c_r2 * r2_step) / (c2 + c_r2);
    v2 = shared + v2_step;
    plate_r2 = shared + r2_step;

    // P1B: decision on V2, which the held nets pull toward the last decision
    #(p1a_ns);
    threshold = vdd / 2 + (decided ? vref_shift : 0.0) + trip + (decision ? -hysteresis / 2 : hysteresis / 2);
    overdrive = v2 + vdd * (decision ? v2_held_high : v2_held_low) / c2 - threshold
                + gaussian(comparator_noise);
    if (overdrive > dead_zone) decision = 1'b1;
    else if (overdrive < -dead_zone) decision = 1'b0;
    // The first evaluation starts from the operating point and leaves the pair as later resets do
    if (!decided) v2 = v2 - start_charge / c2;
    decided = 1'b1;
    #(decision_ns);
    dout = decision;
    doutb = !decision;
  end

  // END OF P1, THEN P2
  always @(negedge clk) begin
    // A cubic outside its levels can be far off, so the model stops there. A model with every
    // in_error term zero holds no fit and takes any VIN, as the ideal loops of the error budget do.
    if ((in_error0 != 0.0 || in_error1 != 0.0 || in_error2 != 0.0 || in_error3 != 0.0)
        && (vin < in_fit_low - FIT_TOLERANCE || vin > in_fit_high + FIT_TOLERANCE))
      $fatal(1, "psdm_model: VIN %.6f V at %0t is outside %.6f to %.6f V, the levels of the plate fit",
             vin, $realtime, in_fit_low, in_fit_high);

    // The input and feedback units leave their sources
    fb_level = decision ? 0.0 : vdd;
    plate_in = vin + in_error(vin) + (decision ? -in_error_fb : in_error_fb) + ktc(c_in);
    plate_fb = fb_level + (decision ? fb_error_low : fb_error_high) + ktc(c_fb);

    // Leakage over the period just ended
    if (period_ns > 0.0) begin
      r2_leak = leak_r2 * (v2 - v1);
      v1 = v1 + period_ns * 1.0e-9 * (leak_in(vin - v1) + (decision ? leak_fb_low : leak_fb_high) + r2_leak) / c1;
      v2 = v2 - period_ns * 1.0e-9 * r2_leak / c2;
    end

    // P2: the three plates share with C1
    shared = (c1 * v1 + c_in * plate_in + c_fb * plate_fb + c_r2 * plate_r2 - r2_coupled)
             / (c1 + c_in + c_fb + c_r2) + ktc(c1 + c_in + c_fb + c_r2);
    shared = shared - (c1 * p2_step_v1 + c_in * p2_step_in + c_fb * p2_step_fb + c_r2 * p2_step_r2)
             / (c1 + c_in + c_fb + c_r2);
    v1 = shared + p2_step_v1;
    plate_r2 = shared + p2_step_r2;
  end

endmodule
