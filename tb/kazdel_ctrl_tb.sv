`timescale 1ns / 1ps

module kazdel_ctrl_tb;

  // TIMING
  localparam real TRIG_PERIOD_NS = 10.0;
  localparam real WINDOW_NS = 0.2;        // around a clock edge, where a flop may take either value
  localparam real JUDGE_AFTER_NS = 1.5;   // after each rising trigger edge, once every impulse is out
  localparam real IMPULSE_NS = 0.1;
  localparam real WATCHDOG_NS = 300000.0;
  localparam int  LATENCY_EDGES = 3;     // falling trigger edges from an accepted load to the codes
  localparam logic [23:0] TRIM_RESET = {4{6'd32}};

  // DUT
  logic        rst_n;
  logic        sclk;
  logic        sdi;
  logic        load;
  logic        trig;
  logic        sdo;
  logic [15:0] code;
  logic [23:0] trim;

  kazdel_ctrl dut (
    .rst_n(rst_n),
    .sclk (sclk),
    .sdi  (sdi),
    .load (load),
    .sdo  (sdo),
    .trig (trig),
    .code (code),
    .trim (trim)
  );

  // COUNTS
  int failures = 0;
  int checks = 0;
  int accepted = 0;
  int refused = 0;
  int readbacks = 0;
  int landed = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // RANDOM WORDS
  // The bench draws from its own xorshift, so Icarus, Verilator and the gate runs, which reseed $urandom,
  // all see the same words for a seed.
  logic [31:0] random_state = 32'h1;

  function automatic logic [31:0] random_bits();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  function automatic logic random_bit();
    logic [31:0] value;
    value = random_bits();
    return value[16];
  endfunction

  function automatic logic [15:0] random_word();
    logic [31:0] value;
    value = random_bits();
    return value[23:8];
  endfunction

  function automatic logic [23:0] random_payload();
    logic [31:0] value;
    value = random_bits();
    return value[27:4];
  endfunction

  // A time from 0 to count - 1 tenths of a nanosecond.
  function automatic real random_tenths(input int count);
    logic [31:0] value;
    value = random_bits();
    return (value % count) / 10.0;
  endfunction

  // CHANNEL MODEL
  // Code 0 and code 15 at tt are the datasheet's codes table, from the whole run of signoff/kazdel.toml on
  // commit 0cf3828. The codes between lie on the endpoint line, and each trim step adds about 1 ps.
  localparam real CODE0_PS = 420.5;
  localparam real CODE15_PS = 565.4;
  localparam real TRIM_STEP_PS = 1.0;

  // Rounded to the bench's 1 ps resolution.
  function automatic int channel_delay_ps(input logic [3:0] value, input logic [5:0] trim_value);
    int  steps;
    int  trim_steps;
    real delay;
    steps = value;
    trim_steps = trim_value;
    delay = CODE0_PS + (CODE15_PS - CODE0_PS) * steps / 15.0 + TRIM_STEP_PS * (trim_steps - 32);
    return $rtoi(delay + 0.5);
  endfunction

  real arrival [4];
  int  hits [4];

  for (genvar k = 0; k < 4; k++) begin : channel
    logic       impulse = 1'b0;
    logic [3:0] held_code;
    logic [5:0] held_trim;

    always @(posedge trig) begin
      held_code = code[4*k +: 4];
      held_trim = trim[6*k +: 6];
      if (!$isunknown(held_code) && !$isunknown(held_trim)) begin
        #(channel_delay_ps(held_code, held_trim) / 1000.0);
        impulse = 1'b1;
        #(IMPULSE_NS);
        impulse = 1'b0;
      end
    end

    always @(posedge impulse) begin
      arrival[k] = $realtime;
      hits[k] = hits[k] + 1;
    end
  end

  // CLOCKS
  real sclk_period = 40.0;
  real sclk_half = 20.0;
  real trig_high = 2.0;
  real trig_origin = 0.0;
  bit  trig_run = 1'b0;
  bit  trig_running = 1'b0;

  always begin : trigger
    wait (trig_run);
    trig_origin = $realtime;
    trig_running = 1'b1;
    while (trig_run) begin
      trig = 1'b1;
      #(trig_high);
      trig = 1'b0;
      #(TRIG_PERIOD_NS - trig_high);
    end
    trig_running = 1'b0;
  end

  // First time at or after 'after' that lies at 'phase' ns past a rising trigger edge.
  function automatic real next_phase(input real after, input real phase);
    real time_at;
    time_at = trig_origin + phase;
    if (after > time_at)
      time_at = time_at + TRIG_PERIOD_NS * $ceil((after - time_at) / TRIG_PERIOD_NS - 1e-6);
    return time_at;
  endfunction

  // REFERENCE
  logic [24:0] shadow = '0;         // shift register as the host expects it
  logic [15:0] held_word = '0;      // word that every channel holds for sure
  logic [15:0] pending_word = '0;   // accepted, not yet seen at the channels
  bit          pending = 1'b0;
  bit          busy_open = 1'b0;    // a handshake whose busy may not have ended
  bit          checking = 1'b0;
  real         accept_time = 0.0;
  real         last_fall = -1.0;
  real         ack_early = 0.0;
  real         ack_late = 0.0;
  bit          ack_early_known = 1'b0;
  bit          ack_late_known = 1'b0;
  int          handshake = 0;
  int          samples_early = 0;   // falling edges that may have taken the flag
  int          samples_late = 0;    // falling edges that must have taken it
  int          ack_edges_early = 0; // sclk edges that may have taken the ack
  int          ack_edges_late = 0;
  int          trig_edges = 0;      // falling edges since rst_n was released
  int          sclk_edges = 0;      // rising sclk edges since rst_n was released
  int          accepted_since_reset = 0;

  task automatic land();
    if (held_word != pending_word) landed++;
    held_word = pending_word;
    pending = 1'b0;
    if (!ack_late_known) begin
      ack_late = last_fall;
      ack_late_known = 1'b1;
    end
  endtask

  // The trigger domain takes the flag only from the third falling edge after rst_n is released.
  always @(negedge trig) begin : falling
    last_fall = $realtime;
    if (rst_n === 1'b1) begin
      trig_edges++;
      if (pending && trig_edges >= 3) begin
        if ($realtime >= accept_time - WINDOW_NS) samples_early++;
        if ($realtime > accept_time + WINDOW_NS) samples_late++;
        if (samples_early >= 3 && !ack_early_known) begin
          ack_early = $realtime;
          ack_early_known = 1'b1;
        end
        if (samples_late >= 3) land();
      end
    end
  end

  // EDGE CHECKS
  task automatic judge_edge(input real rise_time, input logic [15:0] first, input logic [15:0] second, input int id);
    int  measured;
    bit  fits_first;
    bit  fits_second;
    string delays;

    fits_first = 1'b1;
    fits_second = 1'b1;
    delays = "";
    for (int k = 0; k < 4; k++) begin
      checks++;
      measured = $rtoi((arrival[k] - rise_time) * 1000.0 + 0.5);
      if (hits[k] != 1) begin
        fail($sformatf("channel %0d gave %0d impulses on the edge at %0.3f ns", k, hits[k], rise_time));
        measured = -1;
      end
      if (measured != channel_delay_ps(first[4*k +: 4], TRIM_RESET[6*k +: 6])) fits_first = 1'b0;
      if (measured != channel_delay_ps(second[4*k +: 4], TRIM_RESET[6*k +: 6])) fits_second = 1'b0;
      delays = {delays, $sformatf(" %0d", measured)};
    end

    if (fits_first) begin
      if (id == handshake && pending && first != second) begin
        ack_early_known = 1'b0;
        ack_edges_early = 0;
      end
    end else if (fits_second) begin
      if (id == handshake && pending) land();
    end else begin
      fail($sformatf("edge at %0.3f ns: delays%s ps fit neither %h nor %h", rise_time, delays, first, second));
    end
  endtask

  always @(posedge trig) begin : rising
    real         rise_time;
    logic [15:0] first;
    logic [15:0] second;
    int          id;

    if (checking) begin
      rise_time = $realtime;
      first = held_word;
      second = (pending && samples_early >= 3) ? pending_word : held_word;
      id = handshake;
      for (int k = 0; k < 4; k++) hits[k] = 0;
      #(JUDGE_AFTER_NS);
      judge_edge(rise_time, first, second, id);
    end
  end

  // Codes move only on a falling trigger edge, and trims only under reset.
  always @(code) begin
    if (checking && rst_n === 1'b1) begin
      checks++;
      assert (trig === 1'b0)
      else fail($sformatf("code moved to %h while trig is high", code));
      assert ($realtime == last_fall)
      else fail($sformatf("code moved to %h away from a falling trigger edge", code));
    end
  end

  always @(trim) begin
    if (checking && rst_n === 1'b1) begin
      checks++;
      fail($sformatf("trim moved to %h outside reset", trim));
    end
  end

  // SERIAL HOST
  task automatic expected_busy(output bit known, output logic value);
    known = 1'b1;
    value = 1'b0;
    if (busy_open) begin
      if (ack_edges_early < 2) value = 1'b1;
      else known = 1'b0;
    end
  endtask

  task automatic accept();
    if (pending) land();
    handshake++;
    accepted++;
    accepted_since_reset++;
    pending = 1'b1;
    pending_word = shadow[15:0];
    accept_time = $realtime;
    samples_early = (trig_edges >= 3 && $realtime - last_fall <= WINDOW_NS) ? 1 : 0;
    samples_late = 0;
    busy_open = 1'b1;
    ack_early_known = 1'b0;
    ack_late_known = 1'b0;
    ack_edges_early = 0;
    ack_edges_late = 0;
  endtask

  // The serial domain acts only from the third rising sclk edge after rst_n is released.
  task automatic serial_edge(input logic sdi_value, input logic load_value, input logic seen_busy);
    if (rst_n !== 1'b1) return;
    sclk_edges++;
    if (sclk_edges < 3) return;

    if (load_value) begin
      if (shadow[24]) begin
        shadow = {1'b1, TRIM_RESET};
        readbacks++;
      end else if (seen_busy === 1'b0) begin
        accept();
      end else begin
        refused++;
      end
    end else begin
      shadow = {shadow[23:0], sdi_value};
    end

    if (busy_open) begin
      if (ack_early_known && $realtime >= ack_early - WINDOW_NS) ack_edges_early++;
      if (ack_late_known && $realtime > ack_late + WINDOW_NS) ack_edges_late++;
      if (ack_edges_late >= 2) busy_open = 1'b0;
    end
  endtask

  // One sclk period: sdi and load change on the falling edge, sdo is read just before the rising one.
  real sclk_rise_time = 0.0;

  task automatic sclk_rise(input logic sdi_value, input logic load_value);
    bit   known;
    logic expected;
    logic seen;

    sdi = sdi_value;
    load = load_value;
    #(sclk_half - 1.0);
    if (load_value) expected_busy(known, expected);
    else begin
      known = 1'b1;
      expected = shadow[24];
    end
    seen = sdo;
    checks++;
    if ($isunknown(seen)) fail("sdo is unknown");
    else if (known && seen !== expected)
      fail($sformatf("sdo is %b, expected %b (load %b)", seen, expected, load_value));
    #1.0;
    sclk = 1'b1;
    sclk_rise_time = $realtime;
    serial_edge(sdi_value, load_value, seen);
  endtask

  task automatic sclk_fall();
    if (sclk_rise_time + sclk_half > $realtime) #(sclk_rise_time + sclk_half - $realtime);
    sclk = 1'b0;
  endtask

  task automatic clock_bit(input logic sdi_value, input logic load_value);
    sclk_rise(sdi_value, load_value);
    sclk_fall();
  endtask

  task automatic shift_word(input logic mode, input logic [23:0] payload);
    logic [24:0] word;
    word = {mode, payload};
    for (int bit_index = 24; bit_index >= 0; bit_index--) clock_bit(word[bit_index], 1'b0);
  endtask

  task automatic shift_random(input int count);
    repeat (count) clock_bit(random_bit(), 1'b0);
  endtask

  // Waits with sclk low until the next rising sclk edge falls 'phase' ns after a rising trigger edge.
  task automatic align(input real phase);
    real edge_time;
    if (trig_running) begin
      edge_time = next_phase($realtime + sclk_half, phase);
      #(edge_time - sclk_half - $realtime);
    end
  endtask

  // Holds load high until it is taken, as a host does that watches sdo.
  task automatic load_until_taken(input int limit);
    int count_before;
    count_before = accepted + readbacks;
    for (int edge_count = 0; edge_count < limit && accepted + readbacks == count_before; edge_count++)
      clock_bit(random_bit(), 1'b1);
    if (accepted + readbacks == count_before) fail($sformatf("load not taken in %0d sclk edges", limit));
    load = 1'b0;
  endtask

  task automatic load_code(input logic [15:0] word, input real phase);
    logic [23:0] payload;
    payload = random_payload();
    shift_word(1'b0, {payload[23:16], word});
    align(phase);
    load_until_taken(8);
  endtask

  function automatic real far_phase();
    real phase;
    phase = 1.0 + random_tenths(80);
    while (phase > trig_high - 1.0 && phase < trig_high + 1.0) phase = 1.0 + random_tenths(80);
    return phase;
  endfunction

  // TRIGGER AND RESET
  task automatic start_trigger(input real delay);
    #(delay);
    trig_run = 1'b1;
    wait (trig_running);
  endtask

  task automatic stop_trigger();
    trig_run = 1'b0;
    wait (!trig_running);
  endtask

  // Reset edges are placed in the middle of the trigger's low time, clear of its flops' window.
  task automatic wait_mid_low();
    if (trig_running) #(next_phase($realtime, (trig_high + TRIG_PERIOD_NS) / 2.0) - $realtime);
  endtask

  task automatic assert_reset();
    wait_mid_low();
    rst_n = 1'b0;
    shadow = '0;
    held_word = '0;
    pending = 1'b0;
    busy_open = 1'b0;
    trig_edges = 0;
    sclk_edges = 0;
    accepted_since_reset = 0;
  endtask

  task automatic release_reset();
    wait_mid_low();
    rst_n = 1'b1;
  endtask

  task automatic wait_trigger_edges(input int count);
    repeat (count) @(posedge trig);
    #(JUDGE_AFTER_NS + 0.5);
  endtask

  // Counts falling trigger edges from a restart until the codes show the word.
  task automatic check_latency(input logic [15:0] word, input int expected);
    int edges;
    edges = 0;
    while (code !== word && edges <= expected) begin
      @(negedge trig);
      #0.1;
      edges++;
    end
    checks++;
    if (code !== word)
      fail($sformatf("word %h not at the codes after %0d falling edges", word, edges));
    else if (edges != expected)
      fail($sformatf("word %h reached the codes on falling edge %0d, expected %0d", word, edges, expected));
  endtask

  // The number of loads since reset sets the flag and the ack that the next reset must clear.
  task automatic make_parity(input int odd);
    if (accepted_since_reset % 2 != odd) load_code(random_word(), far_phase());
  endtask

  // SEQUENCE
  real  offsets [8] = '{-1.0, -0.1, 0.0, 0.1, 1.0, -0.1, 0.0, 0.1};
  logic [15:0] word_a;
  logic [15:0] word_b;
  int seed = 1;
  int taken;

  initial begin : stimulus
    rst_n = 1'b1;
    sclk = 1'b0;
    sdi = 1'b0;
    load = 1'b0;
    trig = 1'b0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("high_ns=%f", trig_high)) trig_high = 2.0;
    if (!$value$plusargs("period_ns=%f", sclk_period)) sclk_period = 40.0;
    sclk_half = sclk_period / 2.0;
    random_state = 32'h9e3779b9 ^ seed;
    $display("seed %0d, trig high %0.1f ns of %0.1f ns, sclk period %0.1f ns", seed, trig_high, TRIG_PERIOD_NS, sclk_period);
    if (trig_high < 2.0 || trig_high > TRIG_PERIOD_NS - 2.0) fail("trig must stay high and low for at least 2 ns");
    if (sclk_period < 40.0) fail("sclk is faster than 25 MHz");

    // POWER-UP
    // rst_n falls after time 0, so that every simulator sees its edge.
    #1.0;
    assert_reset();
    #1.0;
    checking = 1'b1;
    start_trigger(20.0);
    wait_trigger_edges(4);
    release_reset();

    // BITS PASS THROUGH TO SDO
    // The first two sclk edges after release meet the reset synchroniser and are not shifted.
    shift_random(70);

    // LOADS FAR FROM TRIGGER EDGES
    repeat (4) load_code(random_word(), far_phase());

    // LOADS CLOSE TO TRIGGER EDGES
    // Five around the falling edge and three around the rising one.
    for (int index = 0; index < 8; index++)
      load_code(random_word(), (index < 5 ? trig_high : TRIG_PERIOD_NS) + offsets[index]);

    // LOAD HELD HIGH
    // Taken at once, refused while busy, then taken again at the first edge with busy low.
    shift_word(1'b0, random_payload());
    align(far_phase());
    repeat (7) clock_bit(random_bit(), 1'b1);
    load = 1'b0;

    // BACK-TO-BACK LOADS
    // One or two bits go in between loads, so each load offers a new word, often while the last one is
    // still on its way. The word's top eight payload bits are zero, so the mode bit stays low.
    repeat (4) begin
      shift_word(1'b0, {8'h00, random_word()});
      align(random_tenths(100));
      repeat (4) begin
        clock_bit(random_bit(), 1'b1);
        load = 1'b0;
        clock_bit(random_bit(), 1'b0);
        if (random_bit()) clock_bit(random_bit(), 1'b0);
      end
    end

    // READ-BACK OF THE TRIMS
    shift_word(1'b1, random_payload());
    align(far_phase());
    load_until_taken(1);
    shift_random(27);

    // LOADS WHILE THE TRIGGER IS IDLE
    // The first word waits for three falling edges, and the second is refused while it waits. A read-back
    // is still served.
    word_a = random_word();
    if (word_a == held_word) word_a = ~word_a;
    word_b = ~word_a;
    stop_trigger();
    load_code(word_a, 0.0);
    shift_word(1'b0, {8'hff, word_b});
    clock_bit(1'b0, 1'b1);
    clock_bit(1'b1, 1'b1);
    load = 1'b0;
    shift_word(1'b1, random_payload());
    load_until_taken(1);
    shift_random(26);
    start_trigger(5.0 + random_tenths(100));
    check_latency(word_a, LATENCY_EDGES);
    wait_trigger_edges(2);
    load_code(word_b, far_phase());

    // RESET IN THE MIDDLE OF A LOAD
    // load stays high through the reset and its release, and the word waiting for the trigger never arrives.
    make_parity(0);
    shift_word(1'b0, random_payload());
    align(far_phase());
    taken = accepted;
    sclk_rise(1'b0, 1'b1);
    if (accepted == taken) fail("load refused with busy low");
    @(negedge trig);
    assert_reset();
    sclk_fall();
    repeat (3) clock_bit(random_bit(), 1'b1);
    wait_trigger_edges(2);
    release_reset();
    repeat (6) clock_bit(random_bit(), 1'b1);
    load = 1'b0;
    wait_trigger_edges(3);
    load_code(random_word(), far_phase());

    // RESET WITH THE TRIGGER IDLE
    // rst_n comes in the middle of shifting. The trigger domain's own reset synchroniser takes two falling
    // edges, so the first word after the release lands on the fifth.
    make_parity(1);
    shift_random(30);
    stop_trigger();
    shift_random(12);
    assert_reset();
    repeat (2) clock_bit(random_bit(), 1'b1);
    load = 1'b0;
    #100.0;
    release_reset();
    #100.0;
    shift_random(2);
    word_a = random_word();
    if (word_a == 16'h0000) word_a = 16'hffff;
    load_code(word_a, 0.0);
    shift_word(1'b0, random_payload());
    clock_bit(1'b0, 1'b1);
    load = 1'b0;
    start_trigger(5.0 + random_tenths(100));
    check_latency(word_a, LATENCY_EDGES + 2);
    wait_trigger_edges(2);

    // RANDOM LOADS
    repeat (10) load_code(random_word(), random_tenths(100));
    shift_random(30);
    wait_trigger_edges(4);

    finish();
  end

  // VERDICT
  task automatic finish();
    checking = 1'b0;
    if (accepted < 20 || refused < 5 || readbacks < 2 || landed < 20)
      fail("the sequence did not reach every case");
    $display("accepted = %0d", accepted);
    $display("refused = %0d", refused);
    $display("readbacks = %0d", readbacks);
    $display("words_landed = %0d", landed);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures == 0 && checks > 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish(0);
  endtask

  initial begin : watchdog
    #(WATCHDOG_NS);
    fail("watchdog: the sequence did not end");
    finish();
  end

endmodule
