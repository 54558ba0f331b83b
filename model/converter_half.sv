module converter_half (
    input  logic [114:0] ctrl,
    output logic         outp,
    output logic         outn
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int PLATES = 24;
  localparam real BOLTZMANN = 1.380649e-23;

  // loaded from the parameter file
  real cap_p [PLATES];
  real cap_n [PLATES];
  real parasitic_p, parasitic_n;
  real trip_v, noise_v, settle_residue;
  real tau_input [$];
  real tau_value [$];
  real vref, vcm, kelvin;
  model_random::stream noise;

  real total_p, total_n;

  // top-plate charge held since the top switch opened
  real charge_p, charge_n;

  // bottom-plate voltages at the last sampling or comparator instant
  real bottom_p [PLATES];
  real bottom_n [PLATES];

  // inputs sampled at the last top-switch opening, for the testbench
  real sampled_p, sampled_n;

  initial begin
    outp = 1'b0;
    outn = 1'b1;
  end

  // parameter file section
  task automatic expect_key(input int fd, input string key);
    string word;
    if ($fscanf(fd, "%s", word) != 1 || word != key)
      $fatal(1, "%m: parameter file has '%s' where '%s' belongs", word, key);
  endtask

  task automatic read_value(input int fd, input string key, output real value);
    expect_key(fd, key);
    if ($fscanf(fd, "%f", value) != 1) $fatal(1, "%m: no number for %s", key);
  endtask

  task automatic load(input int fd, input real vref_in, input real vcm_in, input real temp_c,
                      input longint unsigned seed);
    int points;
    real input_v, tau_s;
    vref = vref_in;
    vcm = vcm_in;
    kelvin = temp_c + 273.15;
    noise = new(seed);

    expect_key(fd, "cap_p");
    for (int plate = 0; plate < PLATES; plate++)
      if ($fscanf(fd, "%f", cap_p[plate]) != 1) $fatal(1, "%m: cap_p is short");
    expect_key(fd, "cap_n");
    for (int plate = 0; plate < PLATES; plate++)
      if ($fscanf(fd, "%f", cap_n[plate]) != 1) $fatal(1, "%m: cap_n is short");
    read_value(fd, "parasitic_p", parasitic_p);
    read_value(fd, "parasitic_n", parasitic_n);
    read_value(fd, "trip_v", trip_v);
    read_value(fd, "noise_v", noise_v);
    read_value(fd, "settle_residue", settle_residue);

    expect_key(fd, "tau_sample");
    if ($fscanf(fd, "%d", points) != 1 || points < 1) $fatal(1, "%m: tau_sample has no points");
    for (int point = 0; point < points; point++) begin
      if ($fscanf(fd, "%f %f", input_v, tau_s) != 2) $fatal(1, "%m: tau_sample is short");
      tau_input.push_back(input_v);
      tau_value.push_back(tau_s);
    end

    total_p = parasitic_p;
    total_n = parasitic_n;
    for (int plate = 0; plate < PLATES; plate++) begin
      total_p += cap_p[plate];
      total_n += cap_n[plate];
      bottom_p[plate] = 0.0;
      bottom_n[plate] = 0.0;
    end
  endtask

  // sampling time constant, linear between table points and flat beyond them
  function automatic real tau(real input_v);
    int last = tau_input.size() - 1;
    if (input_v <= tau_input[0]) return tau_value[0];
    if (input_v >= tau_input[last]) return tau_value[last];
    for (int point = 1; point <= last; point++)
      if (input_v <= tau_input[point])
        return tau_value[point-1] + (tau_value[point] - tau_value[point-1])
               * (input_v - tau_input[point-1]) / (tau_input[point] - tau_input[point-1]);
    return tau_value[last];
  endfunction

  // A first-order tracking lag samples vin(t - tau(vin)). Two substitutions
  // converge, because tau changes by a few ns over the whole input range.
  function automatic real sampled_input(bit negative, real t);
    real v;
    v = model_source::voltage(negative, t);
    for (int pass = 0; pass < 2; pass++) v = model_source::voltage(negative, t - tau(v));
    return v;
  endfunction

  function automatic logic tracks(int plate);
    if (plate < 16) return !ctrl[96 + plate];
    if (plate == 18) return 1'b0;
    return !ctrl[112];
  endfunction

  // a plate driven by neither line floats and keeps its last voltage
  function automatic real driven(logic up, logic down, real last);
    if (up) return vref;
    if (down) return 0.0;
    return last;
  endfunction

  function automatic real top_voltage(real charge, real total, const ref real cap [PLATES],
                                      const ref real bottom [PLATES]);
    real sum = charge;
    for (int plate = 0; plate < PLATES; plate++) sum += cap[plate] * bottom[plate];
    return sum / total;
  endfunction

  // sampling instant, top switch opening
  always @(posedge ctrl[113]) begin
    real t;
    t = $realtime * 1e-9;
    sampled_p = sampled_input(1'b0, t);
    sampled_n = sampled_input(1'b1, t);

    charge_p = parasitic_p * vcm;
    charge_n = parasitic_n * vcm;
    for (int plate = 0; plate < PLATES; plate++) begin
      bottom_p[plate] = tracks(plate) ? sampled_p : driven(ctrl[plate], ctrl[24+plate], bottom_p[plate]);
      bottom_n[plate] = tracks(plate) ? sampled_n : driven(ctrl[48+plate], ctrl[72+plate], bottom_n[plate]);
      charge_p += cap_p[plate] * (vcm - bottom_p[plate]);
      charge_n += cap_n[plate] * (vcm - bottom_n[plate]);
    end

    // kT/C of the charge left on each top node
    charge_p += total_p * $sqrt(BOLTZMANN * kelvin / total_p) * noise.gaussian();
    charge_n += total_n * $sqrt(BOLTZMANN * kelvin / total_n) * noise.gaussian();
  end

  // comparator instant
  // Each plate is short of its target by settle_residue times the step it
  // was last asked to make. The noise is an estimate from .noise, because
  // the devices of a transient are silent.
  always @(posedge ctrl[114]) begin
    real t, target, v_tp, v_tn;
    logic decision;
    t = $realtime * 1e-9;
    for (int plate = 0; plate < PLATES; plate++) begin
      target = tracks(plate) ? model_source::voltage(1'b0, t)
                             : driven(ctrl[plate], ctrl[24+plate], bottom_p[plate]);
      bottom_p[plate] = target + settle_residue * (bottom_p[plate] - target);
      target = tracks(plate) ? model_source::voltage(1'b1, t)
                             : driven(ctrl[48+plate], ctrl[72+plate], bottom_n[plate]);
      bottom_n[plate] = target + settle_residue * (bottom_n[plate] - target);
    end

    v_tp = top_voltage(charge_p, total_p, cap_p, bottom_p);
    v_tn = top_voltage(charge_n, total_n, cap_n, bottom_n);
    decision = (v_tn - v_tp - trip_v + noise_v * noise.gaussian()) > 0.0;
    outp <= decision;
    outn <= !decision;
  end

endmodule
