// ==============================================================================
//  model_params.sv      model parameters and their file reader
// ==============================================================================
`timescale 1ps/1fs

package model_params;

  // ----------------------------------------------------------------------------
  //  Values, SI units
  // ----------------------------------------------------------------------------
  localparam int BANDS      = 8;
  localparam int MAX_POINTS = 32;
  localparam int CODES      = 128;
  localparam real PS        = 1.0e12;

  real vdd;
  real band_vtune [BANDS][MAX_POINTS];
  real band_freq  [BANDS][MAX_POINTS];
  int  band_points[BANDS];
  real vco_amplitude;
  real vco_start;
  real vco_tau;
  real sense_freq [MAX_POINTS];
  real sense_level[MAX_POINTS];
  int  sense_points;
  real div_fso;
  real amp_trip;
  real amp_release;
  real ref_rx_delay;
  real mmd_delay;
  real dtc_delay [CODES];
  real trim_delay[CODES];
  real bb_offset;
  real pfd_overlap;
  real pump_up;
  real pump_dn;
  real release_step;
  real preset_tau;
  real lf_c1;
  real lf_r;
  real lf_c2;
  real vt_low_threshold;
  real vt_high_threshold;
  real pw_threshold;
  real bias_start;

  // numbers of the line being read
  localparam int MAX_FIELDS = 2 * CODES;
  real field[MAX_FIELDS];

  bit  loaded = 0;
  int  errors = 0;

  // ----------------------------------------------------------------------------
  //  Typical-corner defaults
  // ----------------------------------------------------------------------------
  function automatic void set_defaults();
    real centre;
    vdd = 1.2;

    // 47 MHz band step, 247 MHz/V at mid window, band 5 at 4.054 GHz at 0.6 V
    for (int b = 0; b < BANDS; b++) begin
      centre = 4.054e9 + (b - 5) * 47.0e6;
      band_points[b] = 5;
      band_vtune[b][0] = 0.30;  band_freq[b][0] = centre - 66.0e6;
      band_vtune[b][1] = 0.45;  band_freq[b][1] = centre - 37.0e6;
      band_vtune[b][2] = 0.60;  band_freq[b][2] = centre;
      band_vtune[b][3] = 0.75;  band_freq[b][3] = centre + 37.0e6;
      band_vtune[b][4] = 0.90;  band_freq[b][4] = centre + 66.0e6;
    end

    vco_amplitude = 0.80;
    vco_start     = 40.0e-9;
    // 2 Q / omega of the tank with the coil's Q of 11 at 4.054 GHz
    vco_tau       = 0.864e-9;

    // flat at the worst sensitivity over swing of the tt divider bench
    sense_points   = 2;
    sense_freq[0]  = 3.9e9;   sense_level[0] = 0.0176;
    sense_freq[1]  = 4.1e9;   sense_level[1] = 0.0176;
    div_fso        = 2.02e9;

    amp_trip     = 0.352;
    amp_release  = 1.2e-9;
    ref_rx_delay = 148.0e-12;
    mmd_delay    = 120.0e-12;

    for (int k = 0; k < CODES; k++) begin
      dtc_delay[k]  = 150.0e-12 + k * 8.15e-12;
      trim_delay[k] = 50.0e-12 + k * 1.0315e-12;
    end

    bb_offset    = 112.0e-12;
    pfd_overlap  = 449.0e-12;
    pump_up      = 164.5e-6;
    pump_dn      = 163.5e-6;
    release_step = 2.0e-3;
    preset_tau   = 5.0e-9;

    lf_c1 = 26.3e-12;
    lf_r  = 10.9e3;
    lf_c2 = 2.2e-12;

    vt_low_threshold  = 0.345;
    vt_high_threshold = 0.851;
    pw_threshold      = 223.0e-12;
    bias_start        = 50.0e-9;
  endfunction

  // ----------------------------------------------------------------------------
  //  Line parsing
  // ----------------------------------------------------------------------------
  // Carriage return by its code, because Icarus reads "\r" as the letter r
  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  function automatic bit number_text(input string text);
    byte c;
    bit  digit = 0;
    if (text.len() == 0) return 0;
    for (int k = 0; k < text.len(); k++) begin
      c = text[k];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 0;
    end
    return digit;
  endfunction

  function automatic void fail(input string where, input string what);
    $display("model_params: ERROR %s: %s", where, what);
    errors++;
  endfunction

  // Pairs of (x, y) rising in x
  function automatic bit check_pairs(input string where, input int count);
    if (count < 4 || count % 2 != 0) begin
      fail(where, "needs two or more pairs");
      return 0;
    end
    if (count / 2 > MAX_POINTS) begin
      fail(where, "too many pairs");
      return 0;
    end
    for (int k = 2; k < count; k += 2)
      if (field[k] <= field[k-2]) begin
        fail(where, "first values must rise");
        return 0;
      end
    return 1;
  endfunction

  function automatic void assign_value(input string where, input string name, input int count);
    int band;
    if (name.len() == 9 && name.substr(0, 7) == "vco_band") begin
      band = name[8] - "0";
      if (band < 0 || band >= BANDS) begin
        fail(where, {"unknown name ", name});
        return;
      end
      if (!check_pairs(where, count)) return;
      for (int k = 1; k < count; k += 2)
        if (field[k] <= field[k-2] && k > 1) begin
          fail(where, "frequency must rise with vtune");
          return;
        end
      band_points[band] = count / 2;
      for (int k = 0; k < count / 2; k++) begin
        band_vtune[band][k] = field[2*k];
        band_freq[band][k]  = field[2*k + 1];
      end
      return;
    end
    if (name != "div_sense" && name != "dtc_delay" && name != "trim_delay" && count != 1) begin
      fail(where, {name, " needs exactly one value"});
      return;
    end
    if      (name == "vdd"              ) vdd = field[0];
    else if (name == "vco_amplitude"    ) vco_amplitude = field[0];
    else if (name == "vco_start"        ) vco_start = field[0];
    else if (name == "vco_tau"          ) vco_tau = field[0];
    else if (name == "div_fso"          ) div_fso = field[0];
    else if (name == "amp_trip"         ) amp_trip = field[0];
    else if (name == "amp_release"      ) amp_release = field[0];
    else if (name == "ref_rx_delay"     ) ref_rx_delay = field[0];
    else if (name == "mmd_delay"        ) mmd_delay = field[0];
    else if (name == "bb_offset"        ) bb_offset = field[0];
    else if (name == "pfd_overlap"      ) pfd_overlap = field[0];
    else if (name == "pump_up"          ) pump_up = field[0];
    else if (name == "pump_dn"          ) pump_dn = field[0];
    else if (name == "release_step"     ) release_step = field[0];
    else if (name == "preset_tau"       ) preset_tau = field[0];
    else if (name == "lf_c1"            ) lf_c1 = field[0];
    else if (name == "lf_r"             ) lf_r = field[0];
    else if (name == "lf_c2"            ) lf_c2 = field[0];
    else if (name == "vt_low_threshold" ) vt_low_threshold = field[0];
    else if (name == "vt_high_threshold") vt_high_threshold = field[0];
    else if (name == "pw_threshold"     ) pw_threshold = field[0];
    else if (name == "bias_start"       ) bias_start = field[0];
    else if (name == "div_sense") begin
      if (!check_pairs(where, count)) return;
      sense_points = count / 2;
      for (int k = 0; k < sense_points; k++) begin
        sense_freq[k]  = field[2*k];
        sense_level[k] = field[2*k + 1];
      end
    end
    else if (name == "dtc_delay" || name == "trim_delay") begin
      if (count != CODES) begin
        fail(where, $sformatf("%s needs %0d values, has %0d", name, CODES, count));
        return;
      end
      for (int k = 0; k < CODES; k++)
        if (name == "dtc_delay") dtc_delay[k] = field[k];
        else                     trim_delay[k] = field[k];
    end
    else fail(where, {"unknown name ", name});
  endfunction

  // ----------------------------------------------------------------------------
  //  File reader
  // ----------------------------------------------------------------------------
  // A missing name keeps its default. An unknown name or a bad number counts
  // as an error, and the caller stops the run.
  function automatic void read_file(input string path);
    int    fd, line_number, start;
    string line, token, name;
    int    count;
    real   number;
    byte   c;

    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail(path, "cannot open");
      return;
    end
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      name = "";
      count = 0;
      start = -1;
      for (int k = 0; k <= line.len(); k++) begin
        c = (k < line.len()) ? line[k] : " ";
        if (c == "#") c = " ";
        if (!is_space(c) && start < 0) start = k;
        if ((is_space(c) || (k < line.len() && line[k] == "#")) && start >= 0) begin
          token = line.substr(start, k - 1);
          start = -1;
          if (name == "") name = token;
          else if (!number_text(token) || $sscanf(token, "%f", number) != 1) begin
            fail($sformatf("%s:%0d", path, line_number), {"unreadable number ", token});
            count = 0;
            name = "#";
          end else if (name != "#") begin
            if (count < MAX_FIELDS) field[count] = number;
            count++;
          end
        end
        if (k < line.len() && line[k] == "#") break;
      end
      if (name == "" || name == "#") continue;
      if (count == 0) begin
        fail($sformatf("%s:%0d", path, line_number), {"no value for ", name});
        continue;
      end
      if (count > MAX_FIELDS) fail($sformatf("%s:%0d", path, line_number), {"too many values for ", name});
      else assign_value($sformatf("%s:%0d", path, line_number), name, count);
    end
    $fclose(fd);
  endfunction

  // Defaults, then +model_params=FILE if given
  function automatic void load();
    string path;
    if (loaded) return;
    loaded = 1;
    set_defaults();
    if ($value$plusargs("model_params=%s", path)) read_file(path);
  endfunction

  // ----------------------------------------------------------------------------
  //  Table look-ups
  // ----------------------------------------------------------------------------
  // Linear in vtune, the end segments extended past the measured window
  function real vco_frequency(input int band, input real vtune);
    int  last;
    int  k;
    last = band_points[band] - 1;
    k = 0;
    while (k < last - 1 && vtune > band_vtune[band][k+1]) k++;
    return band_freq[band][k] + (vtune - band_vtune[band][k])
           * (band_freq[band][k+1] - band_freq[band][k])
           / (band_vtune[band][k+1] - band_vtune[band][k]);
  endfunction

  function real divider_sense(input real frequency);
    int  k;
    real level;
    k = 0;
    while (k < sense_points - 2 && frequency > sense_freq[k+1]) k++;
    level = sense_level[k] + (frequency - sense_freq[k])
            * (sense_level[k+1] - sense_level[k]) / (sense_freq[k+1] - sense_freq[k]);
    return (level < 0.0) ? 0.0 : level;
  endfunction

  // Skew (clk_fb minus clk_ref, s) at which the pump delivers no net charge,
  // from the reset overlap and the UP and DN mismatch
  function automatic real pump_zero_skew();
    if (pump_up >= pump_dn) return pfd_overlap * (pump_dn - pump_up) / pump_dn;
    return pfd_overlap * (pump_dn - pump_up) / pump_up;
  endfunction

endpackage
