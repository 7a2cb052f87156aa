`timescale 1ns / 1ps
module los_model (
    input  real        iin_peak_ua,  // input sine, peak
    input  real        iin_freq_mhz,
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] thr,
    output logic       los,
    output logic       rdy,
    output logic       sig,
    output logic       cal,
    output logic       thr_en,
    output logic       hyst_en,
    output logic [5:0] trim
);

  // tt, extracted core: the model bench's run of commit 5f28580; +los_params=FILE replaces them
  real gain          = 1.006;   // rectified mean against the class-AB law
  real iq_ua         = 3.66;    // diode rest current of the class-AB law
  real fpoint_mhz [4] = '{10.0, 50.0, 200.0, 500.0};
  real fgain      [4] = '{0.9913, 1.0, 1.0483, 1.0805};
  real ithr_ua    [16] = '{  // threshold DAC by code
      8.843, 11.374, 13.900, 16.430, 18.331, 20.865, 23.399, 25.932,
      28.464, 30.998, 33.530, 36.062, 37.963, 40.495, 43.026, 45.558};
  real ihys_ua    [16] = '{  // hysteresis segment by code
      3.278, 4.507, 5.147, 6.408, 7.660, 8.910, 9.529, 10.781,
      11.404, 12.660, 13.288, 14.546, 15.806, 17.066, 17.697, 18.957};
  real lsb_ua        = 0.4037;  // trim step
  real offset_cal_ua = -0.265;  // input-referred offset at code 32, CAL high
  real offset_run_ua = -0.225;  // the same with the input on the rectifier
  real tau_ns        = 159.8;   // loaded filter
  real trip_on_ua [2] = '{-0.821, 0.945};  // comparator trip points, HYON high (fall, rise)
  real trip_off_ua[2] = '{-0.020, 0.020};  // HYON low
  real delay_ns      = 17.5;    // comparator

  real dt_ns = 1.0;            // integration step

  initial read_params();

  // one "name number" a line; anything else stops the run, so a garbled file never leaves defaults
  task automatic read_params();
    string path, line, name, rest;
    real   value;
    int    fd, code, lineno;
    if (!$value$plusargs("los_params=%s", path)) return;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "los_model: cannot open %s", path);
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
        $fatal(1, "los_model: %s line %0d is not a name and one number: %s", path, lineno, line);
      if ($sscanf(name, "ithr_ua_%d", code) == 1 && name == $sformatf("ithr_ua_%0d", code) && code >= 0 && code < 16)
        ithr_ua[code] = value;
      else if ($sscanf(name, "ihys_ua_%d", code) == 1 && name == $sformatf("ihys_ua_%0d", code) && code >= 0 && code < 16)
        ihys_ua[code] = value;
      else if ($sscanf(name, "fgain_%d", code) == 1 && name == $sformatf("fgain_%0d", code) && code >= 0 && code < 4)
        fgain[code] = value;
      else if ($sscanf(name, "fpoint_mhz_%d", code) == 1 && name == $sformatf("fpoint_mhz_%0d", code)
               && code >= 0 && code < 4)
        fpoint_mhz[code] = value;
      else if (name == "gain") gain = value;
      else if (name == "iq_ua") iq_ua = value;
      else if (name == "lsb_ua") lsb_ua = value;
      else if (name == "offset_cal_ua") offset_cal_ua = value;
      else if (name == "offset_run_ua") offset_run_ua = value;
      else if (name == "tau_ns") tau_ns = value;
      else if (name == "trip_on_fall_ua") trip_on_ua[0] = value;
      else if (name == "trip_on_rise_ua") trip_on_ua[1] = value;
      else if (name == "trip_off_fall_ua") trip_off_ua[0] = value;
      else if (name == "trip_off_rise_ua") trip_off_ua[1] = value;
      else if (name == "delay_ns") delay_ns = value;
      else $fatal(1, "los_model: %s line %0d: unknown parameter %s", path, lineno, name);
    end
    if (lineno == 0) $fatal(1, "los_model: %s is empty", path);
    $fclose(fd);
  endtask

  // class-AB rectifier: the pairs see sqrt(i^2 + 4 Iq^2) - 2 Iq of the input i
  function automatic real class_ab_mean(input real peak_ua);
    real sum = 0.0, i;
    for (int k = 0; k < 64; k++) begin
      i = peak_ua * $sin(3.14159265358979 * (k + 0.5) / 64.0);
      sum += $sqrt(i * i + 4.0 * iq_ua * iq_ua) - 2.0 * iq_ua;
    end
    return sum / 64.0;
  endfunction

  // frequency response of the mean, linear in log frequency between the measured points
  function automatic real freq_gain(input real f_mhz);
    real x;
    if (f_mhz <= fpoint_mhz[0]) return fgain[0];
    for (int k = 1; k < 4; k++)
      if (f_mhz <= fpoint_mhz[k]) begin
        x = $ln(f_mhz / fpoint_mhz[k-1]) / $ln(fpoint_mhz[k] / fpoint_mhz[k-1]);
        return fgain[k-1] + x * (fgain[k] - fgain[k-1]);
      end
    return fgain[3];
  endfunction

  // calibration logic, as placed
  los_cal u_cal (
      .clk    (clk),
      .en     (en),
      .sig    (sig),
      .cal    (cal),
      .thr_en (thr_en),
      .hyst_en(hyst_en),
      .los    (los),
      .rdy    (rdy),
      .trim   (trim)
  );

  // chain: rectified mean less DAC currents plus offset, through the filter
  real mean_ua, ripple_ua, dac_ua, drive_ua, filtered_ua = 0.0;
  logic hys, decide = 1'b0;
  assign hys = hyst_en & ~sig;

  always #(dt_ns) begin
    mean_ua = cal ? 0.0 : gain * freq_gain(iin_freq_mhz) * class_ab_mean(iin_peak_ua);
    dac_ua = thr_en ? ithr_ua[thr] + (hys ? ihys_ua[thr] : 0.0) : 0.0;
    drive_ua = mean_ua - dac_ua - (real'(trim) - 32.0) * lsb_ua
               + (cal ? offset_cal_ua : offset_run_ua);
    filtered_ua += (drive_ua - filtered_ua) * (1.0 - $exp(-dt_ns / tau_ns));

    // second harmonic of the full-wave mean, after the filter
    ripple_ua = iin_freq_mhz > 0.0 ? (2.0 / 3.0) * mean_ua
                / $sqrt(1.0 + (4.0 * 3.14159265358979 * iin_freq_mhz * 1e-3 * tau_ns) ** 2)
                : 0.0;

    if (!en) decide = 1'b0;
    else if (!decide && filtered_ua + ripple_ua > (hyst_en ? trip_on_ua[1] : trip_off_ua[1]))
      decide = 1'b1;
    else if (decide && filtered_ua - ripple_ua < (hyst_en ? trip_on_ua[0] : trip_off_ua[0]))
      decide = 1'b0;
  end

  // comparator delay; EN low holds SIG low at once, a decision still in flight too
  logic delayed = 1'b0;
  always @(decide) delayed <= #(delay_ns) decide;
  assign sig = en & delayed;

endmodule
