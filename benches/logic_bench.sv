// Calibration logic bench on the macro model
`timescale 1ns/1ps

module logic_bench;

  localparam int HALF = 2000;
  localparam int CYCLE_LIMIT = 3000;
  localparam int SEARCH_EDGES = 40;
  localparam logic [4:0] SPARE_WORD = 5'd30;
  localparam logic [4:0] GUARD_WORD = 5'd31;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [4:0] a = 5'd0;
  logic [7:0] d = 8'h00;
  logic       cal_req = 1'b0;
  logic       force_en = 1'b0;
  logic [2:0] force_code = 3'd0;
  wire  [7:0] q;
  wire        ready;
  wire        cal_fail;
  wire  [2:0] code;

  int          failures = 0;
  int          case_failures = 0;
  string       case_name;
  int          cycles = 0;
  int          reads_checked = 0;
  int          logic_accesses = 0;
  logic [7:0]  shadow [32];
  bit          known [32];
  logic [15:0] lfsr = 16'hC0DE;
  bit          noise = 1'b0;
  bit          ready_seen = 1'b0;
  bit          pending_read = 1'b0;
  logic [4:0]  pending_word = 5'd0;
  bit          next_checker = 1'b1;
  bit          user_cycle = 1'b0;

  doolim_model #(.PARAMS("tests/cases/logic_model.params")) dut (
      .CLK       (clk),
      .RST_N     (rst_n),
      .CE        (ce),
      .WE        (we),
      .A         (a),
      .D         (d),
      .CAL_REQ   (cal_req),
      .FORCE     (force_en),
      .FORCE_CODE(force_code),
      .Q         (q),
      .READY     (ready),
      .CAL_FAIL  (cal_fail),
      .CODE      (code)
  );

  always #HALF clk = ~clk;

  // Stop a run that hangs
  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) $fatal(1, "logic_bench: no end after %0d cycles", CYCLE_LIMIT);
  end

  // Case bookkeeping
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    $display("case %s", name);
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("case %s: pass", case_name);
    else $display("case %s: miss, %0d checks failed", case_name, case_failures);
  endtask

  // Let codes from lowest up write word 31; 8 lets none
  task automatic set_threshold(input int lowest);
    if (lowest > 7) dut.core.need_mv = dut.core.boost_mv[7] + 10.0;
    else dut.core.need_mv = dut.core.boost_mv[lowest];
  endtask

  // Step the user request generator, which runs while READY is low
  task automatic draw_noise();
    lfsr = {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
    ce = lfsr[0] | lfsr[1];
    we = lfsr[2];
    a = lfsr[7:3];
    d = lfsr[15:8];
  endtask

  // Take one rising edge: check the read of the edge before, then log this request
  task automatic clock_edge();
    if (noise && !ready) draw_noise();
    else if (noise) ce = 1'b0;
    @(posedge clk);
    ready_seen = ready;
    if (pending_read && known[pending_word]) begin
      check(q === shadow[pending_word],
            $sformatf("read of word %0d gave %h, holds %h", pending_word, q, shadow[pending_word]));
      reads_checked++;
    end
    pending_read = ready_seen && ce && !we;
    pending_word = a;
    if (ready_seen && ce && we) begin
      shadow[a] = d;
      known[a] = 1'b1;
    end
    #1;
  endtask

  task automatic request(input bit write, input logic [4:0] word, input logic [7:0] data);
    ce = 1'b1;
    we = write;
    a = word;
    d = data;
    clock_edge();
  endtask

  task automatic idle(input int count);
    ce = 1'b0;
    we = 1'b0;
    repeat (count) clock_edge();
  endtask

  // Pull reset in a high half and release it in the next low half, so edge 1 follows
  task automatic apply_reset();
    @(posedge clk);
    #(HALF / 2);
    rst_n = 1'b0;
    #(HALF / 4);
    check(ready === 1'b0 && cal_fail === 1'b0 && code === 3'd0 && dut.core_ce === 1'b0,
          $sformatf("in reset ready %b cal_fail %b code %b core_ce %b", ready, cal_fail, code, dut.core_ce));
    @(negedge clk);
    #(HALF / 2);
    rst_n = 1'b1;
    pending_read = 1'b0;
  endtask

  // Count edges from reset or a request until READY is seen
  task automatic wait_ready(output int edges);
    edges = 0;
    do begin
      clock_edge();
      edges++;
    end while (!ready_seen && edges < SEARCH_EDGES);
  endtask

  task automatic expect_lock(input int edges, input int want_edges, input int want_code, input bit want_fail);
    $display("  ready seen at edge %0d, code %0d, cal_fail %b", edges, code, cal_fail);
    check(ready_seen, "READY never seen");
    check(edges == want_edges, $sformatf("ready seen at edge %0d, expected %0d", edges, want_edges));
    check(code === 3'(want_code), $sformatf("code %0d, expected %0d", code, want_code));
    check(cal_fail === want_fail, $sformatf("cal_fail %b, expected %b", cal_fail, want_fail));
  endtask

  // Calibrate from reset with codes from lowest up passing
  task automatic calibrate(input int lowest);
    int edges;
    set_threshold(lowest);
    apply_reset();
    wait_ready(edges);
    if (lowest < 7) expect_lock(edges, 4 * (lowest + 1) + 2, lowest + 1, 1'b0);
    else expect_lock(edges, 34, 7, 1'b1);
  endtask

  task automatic fill_words(input logic [7:0] seed);
    for (int word = 0; word < 32; word++) request(1'b1, 5'(word), 8'(word * 37) ^ seed);
  endtask

  task automatic read_all();
    int start;
    start = reads_checked;
    for (int word = 0; word < 32; word++) request(1'b0, 5'(word), 8'h00);
    idle(1);
    check(reads_checked - start == 32, $sformatf("%0d of 32 reads checked", reads_checked - start));
  endtask

  // Random traffic over known words, every read checked
  task automatic traffic(input int count);
    for (int index = 0; index < count; index++) begin
      draw_noise();
      clock_edge();
    end
    idle(1);
  endtask

  // Mark the cycles that carry a user request, which READY high at their edge admits
  always @(posedge clk) user_cycle = ready;

  // Watch the core bus in the logic's own cycles: only the search and row 15's save and restore
  always @(negedge clk) begin
    if (rst_n && !user_cycle && dut.core_ce) begin
      logic_accesses++;
      if (ready) begin
        check(dut.core_we && dut.core_a == GUARD_WORD && (!known[GUARD_WORD] || dut.core_d === shadow[GUARD_WORD]),
              $sformatf("last access before READY we %b word %0d data %h, word 31 holds %h",
                        dut.core_we, dut.core_a, dut.core_d, shadow[GUARD_WORD]));
      end else if (dut.core_we && dut.core_a == GUARD_WORD) begin
        check(dut.core_d === (next_checker ? 8'h55 : 8'hAA),
              $sformatf("search wrote %h to word 31, expected %h", dut.core_d, next_checker ? 8'h55 : 8'hAA));
        next_checker = !next_checker;
      end else if (dut.core_we && dut.core_a == SPARE_WORD) begin
        check(!known[SPARE_WORD] || dut.core_d === shadow[SPARE_WORD],
              $sformatf("word 30 restored as %h, holds %h", dut.core_d, shadow[SPARE_WORD]));
      end else begin
        check(!dut.core_we && (dut.core_a == SPARE_WORD || dut.core_a == GUARD_WORD),
              $sformatf("core access we %b word %0d in a logic cycle", dut.core_we, dut.core_a));
      end
    end
  end

  always @(negedge rst_n) next_checker = 1'b1;

  initial begin
    int edges;
    int start;
    logic [2:0] old_code;

    foreach (known[word]) known[word] = 1'b0;
    #(HALF / 2);
    $display("logic_bench: model parameters read, need_mv %0.1f", dut.core.need_mv);

    begin_case("reset");
    set_threshold(0);
    apply_reset();
    check(ready === 1'b0, "READY high right after reset");
    wait_ready(edges);
    expect_lock(edges, 6, 1, 1'b0);
    end_case();

    for (int lowest = 0; lowest <= 6; lowest++) begin
      begin_case($sformatf("search_lowest_%0d", lowest));
      calibrate(lowest);
      end_case();
    end

    begin_case("search_only_code_7");
    calibrate(7);
    end_case();

    begin_case("search_none_passes");
    calibrate(8);
    end_case();

    begin_case("back_to_back_reads");
    calibrate(2);
    for (int word = 0; word < 8; word++) request(1'b1, 5'(word), 8'(8'h11 * word) ^ 8'h5A);
    start = reads_checked;
    for (int word = 0; word < 8; word++) request(1'b0, 5'(word), 8'h00);
    request(1'b1, 5'd3, 8'hC3);
    request(1'b0, 5'd3, 8'h00);
    request(1'b0, 5'd4, 8'h00);
    request(1'b0, 5'd3, 8'h00);
    idle(1);
    check(reads_checked - start == 11, $sformatf("%0d of 11 reads checked", reads_checked - start));
    end_case();

    begin_case("requests_before_ready");
    set_threshold(3);
    apply_reset();
    start = logic_accesses;
    noise = 1'b1;
    wait_ready(edges);
    noise = 1'b0;
    idle(1);
    expect_lock(edges, 18, 4, 1'b0);
    for (int word = 0; word < 31; word++)
      check(dut.core.memory[word] === (known[word] ? shadow[word] : 8'hxx),
            $sformatf("word %0d holds %h after READY, against what was written", word, dut.core.memory[word]));
    check(logic_accesses - start == 16, $sformatf("%0d logic accesses before READY, expected 16", logic_accesses - start));
    end_case();

    begin_case("cal_req_in_traffic");
    calibrate(2);
    fill_words(8'h3C);
    traffic(24);
    // Write word 30 at the request's own edge, so the saved value is that write
    cal_req = 1'b1;
    request(1'b1, SPARE_WORD, 8'h96);
    cal_req = 1'b0;
    noise = 1'b1;
    clock_edge();
    check(!ready_seen, "READY still high one edge after CAL_REQ");
    // Raise the need once that write is done, as a colder chip would
    set_threshold(4);
    repeat (4) clock_edge();
    // Upset word 30 as a half-selected write could, so only its restore brings it back
    dut.core.memory[SPARE_WORD] = ~shadow[SPARE_WORD];
    wait_ready(edges);
    noise = 1'b0;
    expect_lock(edges + 5, 25, 5, 1'b0);
    read_all();
    traffic(16);
    end_case();

    begin_case("cal_req_none_passes");
    set_threshold(8);
    cal_req = 1'b1;
    request(1'b0, 5'd7, 8'h00);
    cal_req = 1'b0;
    wait_ready(edges);
    expect_lock(edges, 37, 7, 1'b1);
    end_case();

    begin_case("force_at_reset");
    set_threshold(0);
    force_en = 1'b1;
    force_code = 3'd5;
    start = logic_accesses;
    apply_reset();
    wait_ready(edges);
    expect_lock(edges, 2, 5, 1'b0);
    force_code = 3'd7;
    apply_reset();
    wait_ready(edges);
    expect_lock(edges, 2, 7, 1'b0);
    check(logic_accesses == start, $sformatf("%0d accesses with FORCE", logic_accesses - start));
    force_en = 1'b0;
    end_case();

    begin_case("force_at_cal_req");
    calibrate(1);
    fill_words(8'hA7);
    old_code = code;
    force_en = 1'b1;
    force_code = 3'd6;
    traffic(6);
    check(code === old_code, "code moved with FORCE but no CAL_REQ");
    start = logic_accesses;
    cal_req = 1'b1;
    request(1'b0, 5'd12, 8'h00);
    cal_req = 1'b0;
    force_en = 1'b0;
    check(code === 3'd6 && cal_fail === 1'b0, $sformatf("forced code %0d, cal_fail %b", code, cal_fail));
    traffic(8);
    check(ready_seen, "READY fell at a forced CAL_REQ");
    check(logic_accesses == start, $sformatf("%0d logic accesses at a forced CAL_REQ", logic_accesses - start));
    read_all();
    end_case();

    begin_case("reset_in_search");
    set_threshold(8);
    apply_reset();
    idle(10);
    check(code === 3'd2 && !ready, $sformatf("code %0d ready %b at edge 10 of a search", code, ready));
    calibrate(3);
    end_case();

    begin_case("reset_in_recalibration");
    fill_words(8'h0F);
    set_threshold(8);
    cal_req = 1'b1;
    request(1'b0, 5'd1, 8'h00);
    cal_req = 1'b0;
    idle(9);
    check(!ready && code === 3'd1, $sformatf("code %0d ready %b in a recalibration", code, ready));
    calibrate(5);
    end_case();

    $display("logic_bench: %0d reads checked", reads_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
