`timescale 1ns / 1fs

// Parameter file, model faults and run options shared by every model block

// Simulation time in seconds. A macro rather than a package function, because $realtime inside a package
// function fails at run time in Icarus 13.
`define NOW_S ($realtime * 1e-9)

package model_parameters;

  localparam int Names = 77;

  int faults = 0;

  function automatic string name_at(int index);
    string blocks[5] = '{"refclk", "dtc", "injector", "select", "outbuf"};
    string frequencies[4] = '{"1", "3", "10", "20"};
    string fixed[29] = '{
      "vreg_v", "vcm_v", "kvco_hz_v", "kvco_quadratic_hz_v2", "trim_step_hz",
      "sampler_level_v", "sampler_amplitude_v", "sampler_zero_s", "share_ratio", "filter_tau_s",
      "select_delay_s", "calpulse_code0_s", "dtc_step_s", "replica_offset_s", "injection_strength",
      "cmp_trim_step_v", "cmp_noise_v", "offset_sigma_v", "refclk_delay_s", "divider_delay_s",
      "pushing_hz_v", "band_hz_0", "band_hz_1", "band_hz_2", "band_hz_3",
      "band_hz_4", "band_hz_5", "band_hz_6", "band_hz_7"};
    int supply;
    string name;
    if (index < 29) return fixed[index];
    if (index < 37) return $sformatf("band_hz_%0d", index - 21);
    supply = index - 37;
    name = $sformatf("supply_%s_s_v_%smhz", blocks[supply / 8 % 5], frequencies[supply / 2 % 4]);
    if (supply % 2) name = {name, "_q"};
    return name;
  endfunction

  // the file, read once
  string names[Names];
  real   values[Names];
  bit    given[Names];
  bit    loaded = 0;

  function automatic int index_of(string name);
    for (int index = 0; index < Names; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic string file_name();
    string name;
    if (!$value$plusargs("parameters=%s", name)) $fatal(1, "model: no +parameters=FILE given");
    return name;
  endfunction

  // Every line must be a comment, blank, or a known name and one number. A missing name stops the run.
  function automatic void load();
    int fd;
    int count;
    int line_number;
    int index;
    string line;
    string key;
    string rest;
    real number;
    for (index = 0; index < Names; index++) begin
      names[index] = name_at(index);
      given[index] = 0;
    end
    fd = $fopen(file_name(), "r");
    if (fd == 0) $fatal(1, "model: cannot open the parameter file %s", file_name());
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %s", key, number, rest);
      if (count != 2) $fatal(1, "model: %s line %0d is not `name value`: %s", file_name(), line_number, line);
      index = index_of(key);
      if (index < 0) $fatal(1, "model: %s line %0d has an unknown name %s", file_name(), line_number, key);
      if (given[index]) $fatal(1, "model: %s gives %s twice", file_name(), key);
      if (number != number) $fatal(1, "model: %s line %0d is not a number", file_name(), line_number);
      values[index] = number;
      given[index]  = 1;
    end
    $fclose(fd);
    for (index = 0; index < Names; index++)
      if (!given[index]) $fatal(1, "model: %s has no value for %s", file_name(), names[index]);
    loaded = 1;
  endfunction

  function automatic real value(string name);
    int index;
    if (!loaded) load();
    index = index_of(name);
    if (index < 0) $fatal(1, "model: %s is not a model parameter", name);
    return values[index];
  endfunction

  // value with a range check
  function automatic real bounded(string name, real low, real high);
    real number;
    number = value(name);
    if (number < low || number > high) begin
      $error("model: %s = %g is outside %g to %g", name, number, low, high);
      faults++;
    end
    return number;
  endfunction

  function automatic void check_all();
    if (!loaded) load();
  endfunction

  function automatic void fault(string message);
    $error("model: %s", message);
    faults++;
  endfunction

  function automatic int fault_count();
    return faults;
  endfunction

  function automatic real option(string name, real default_value);
    real number;
    if ($value$plusargs({name, "=%f"}, number)) return number;
    return default_value;
  endfunction

  localparam real Pi = 3.14159265358979323846;

  // parameter-name suffix of a ripple frequency that has fitted sensitivities
  function automatic string sensitivity_label(real hz);
    if (hz > 0.999e6 && hz < 1.001e6) return "1mhz";
    if (hz > 2.999e6 && hz < 3.001e6) return "3mhz";
    if (hz > 9.999e6 && hz < 10.001e6) return "10mhz";
    if (hz > 19.999e6 && hz < 20.001e6) return "20mhz";
    return "";
  endfunction

  // sensitivity of one block's edge to VREG, seconds per volt (`_q` for the quadrature part)
  function automatic real sensitivity(string block, string part, real ripple_v, real ripple_hz);
    if (ripple_v == 0.0 || sensitivity_label(ripple_hz) == "") return 0.0;
    return value($sformatf("supply_%s_s_v_%s%s", block, sensitivity_label(ripple_hz), part));
  endfunction

  // edge delay from the ripple, ripple_v (s_i sin wt + s_q cos wt)
  function real ripple_delay(real ripple_v, real ripple_hz, real in_phase, real quadrature,
                                       real time_s);
    real angle;
    if (ripple_v == 0.0) return 0.0;
    angle = 2.0 * Pi * ripple_hz * time_s;
    return ripple_v * (in_phase * $sin(angle) + quadrature * $cos(angle));
  endfunction

endpackage
