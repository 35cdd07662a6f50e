// Doolim core, real-number model
`timescale 1ns/1ps

module doolim_core #(
    parameter PARAMS = "build/model/typical.params"
) (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic [2:0] code,
    output logic [7:0] q
);

  // Parameters, each in the unit of its name, from benches/model.py
  real vdd_v;            // supply
  real t_front_ns;       // falling edge to selected WL, precharge included
  real c_bl_ff;          // one bitline, cells, precharge, SA and wire
  real swing_mv;         // fall of the read bitline when the replica trips
  real i_read_na;        // read current of one cell over that fall
  real t_enable_ns;      // replica trip to SAE
  real t_latch_ns;       // SAE to Q at half supply
  real boost_mv [8];     // VBOOST step of each code
  real need_mv;          // boost that the hardest cell needs to be written
  real i_standby_na;     // array and periphery, clock stopped
  real e_access_pj;      // one access, from the supply
  real t_half_ns;        // low half of the clock

  real t_bitline_ns;
  real t_access_ns;

  logic [7:0] memory [32];
  logic       access_we;
  logic [4:0] access_a;
  logic [7:0] access_d;
  int         accesses = 0;

  // Read the parameter file, one "name value" pair a line; # starts a comment line
  initial begin
    string path;
    string line;
    string name;
    real value;
    int file;
    int count;
    int code_index;

    path = PARAMS;
    void'($value$plusargs("doolim_params=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "doolim_core: cannot open %s", path);
    count = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "doolim_core: unreadable line in %s: %s", path, line);
      count++;
      if (name == "vdd_v") vdd_v = value;
      else if (name == "t_front_ns") t_front_ns = value;
      else if (name == "c_bl_ff") c_bl_ff = value;
      else if (name == "swing_mv") swing_mv = value;
      else if (name == "i_read_na") i_read_na = value;
      else if (name == "t_enable_ns") t_enable_ns = value;
      else if (name == "t_latch_ns") t_latch_ns = value;
      else if (name == "need_mv") need_mv = value;
      else if (name == "i_standby_na") i_standby_na = value;
      else if (name == "e_access_pj") e_access_pj = value;
      else if (name == "t_half_ns") t_half_ns = value;
      else if ($sscanf(name, "boost_mv_%d", code_index) == 1 && code_index >= 0 && code_index < 8)
        boost_mv[code_index] = value;
      else $fatal(1, "doolim_core: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (count != 19) $fatal(1, "doolim_core: %s holds %0d parameters, not 19", path, count);
    if (i_read_na <= 0.0) $fatal(1, "doolim_core: read current %g nA", i_read_na);

    // Read access: decoder and driver, bitline, sense enable, latch and output
    t_bitline_ns = c_bl_ff * swing_mv / i_read_na;
    t_access_ns = t_front_ns + t_bitline_ns + t_enable_ns + t_latch_ns;

    foreach (memory[word]) memory[word] = 8'hxx;
    q = 8'hxx;
  end

  // Capture the request at the falling edge, as the core's input registers do
  always @(negedge clk) begin
    if (ce) begin
      access_we = we;
      access_a = a;
      access_d = d;
      accesses++;
      if (access_we) write_word(access_a, access_d);
      else read_word(access_a);
    end
  end

  // A bit is written only when the code lifts VBOOST past what the cell needs
  task automatic write_word(input logic [4:0] word, input logic [7:0] data);
    if (boost_mv[code] >= need_mv) memory[word] = data;
  endtask

  // Q follows after the access time, unless the rising edge ends the access first
  task automatic read_word(input logic [4:0] word);
    fork
      begin
        if (t_access_ns < t_half_ns) begin
          #(t_access_ns);
          q = memory[word];
        end else begin
          #(t_half_ns);
          q = 8'hxx;
        end
      end
    join_none
  endtask

  // Average supply power over a window of cycles; pJ/ns is 1e6 nW
  function automatic real power_nw(input int access_count, input real window_ns);
    return i_standby_na * vdd_v + e_access_pj * access_count / window_ns * 1.0e6;
  endfunction

endmodule
