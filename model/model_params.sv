// Parameters of the real-number model, read from the "name = value" lines
// that the tune bench writes from its block simulations.
`timescale 1ns/1ps

package model_params;

  localparam int CODES = 64;
  localparam real PI = 3.14159265358979;
  localparam real OMEGA = 2.0 * PI * 13.56e6;

  // reader loop and coil, Thevenin at the coil terminals
  real voc_re = 0.0, voc_im = 0.0;
  real zth_re = 0.0, zth_im = 0.0;

  // bank, small signal at 13.56 MHz
  real c_bank [CODES];
  real g_bank [CODES];

  // rest of the front end, large signal at two tank peaks, rectifier
  // feeding (load) or held (hold)
  real v_low = 0.0, v_high = 0.0;
  real c_load_low = 0.0, g_load_low = 0.0, c_load_high = 0.0, g_load_high = 0.0;
  real c_hold_low = 0.0, g_hold_low = 0.0, c_hold_high = 0.0, g_hold_high = 0.0;

  // detector and comparator
  real held_low = 0.0, held_high = 0.0;
  real cmp_offset = 0.0;
  real ready_delay_ns = 5.0;

  int loaded_count = 0;

  function automatic void set(string name, real value);
    int index;
    loaded_count++;
    if ($sscanf(name, "c_bank_%d", index) == 1 && name.substr(0, 6) == "c_bank_") c_bank[index] = value;
    else if ($sscanf(name, "g_bank_%d", index) == 1 && name.substr(0, 6) == "g_bank_") g_bank[index] = value;
    else if (name == "voc_re") voc_re = value;
    else if (name == "voc_im") voc_im = value;
    else if (name == "zth_re") zth_re = value;
    else if (name == "zth_im") zth_im = value;
    else if (name == "v_low") v_low = value;
    else if (name == "v_high") v_high = value;
    else if (name == "c_load_low") c_load_low = value;
    else if (name == "g_load_low") g_load_low = value;
    else if (name == "c_load_high") c_load_high = value;
    else if (name == "g_load_high") g_load_high = value;
    else if (name == "c_hold_low") c_hold_low = value;
    else if (name == "g_hold_low") g_hold_low = value;
    else if (name == "c_hold_high") c_hold_high = value;
    else if (name == "g_hold_high") g_hold_high = value;
    else if (name == "held_low") held_low = value;
    else if (name == "held_high") held_high = value;
    else if (name == "cmp_offset") cmp_offset = value;
    else if (name == "ready_delay_ns") ready_delay_ns = value;
    else begin
      $display("model_params: unknown parameter %s", name);
      $fatal(1);
    end
  endfunction

  // Every parameter must be given once: two for each code and 18 others
  function automatic void load(string path);
    int file;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model_params: cannot open %s", path);
      $fatal(1);
    end
    while ($fscanf(file, "%s = %f\n", name, value) == 2)
      set(name, value);
    $fclose(file);
    if (loaded_count != 2 * CODES + 18) begin
      $display("model_params: %0d parameters read from %s, not %0d", loaded_count, path, 2 * CODES + 18);
      $fatal(1);
    end
  endfunction

endpackage
