`timescale 1ns / 1ps

module boclin_tune_tb;

  localparam logic [4:0] RESET_CODE = 5'd12;
  localparam int STARTUP = 80;
  localparam int WINDOW = 8;
  localparam int BIT_PERIODS = WINDOW + 2;
  localparam real PERIOD = 25.0;
  localparam int SEED = 1729;
  localparam int DECK_SEED = 271;
  localparam int CYCLE_BOUND = 45000;
  localparam int STEP_BOUND = 400;
  localparam int REPORTED = 10;

  // events placed in every phase of a search, and the phases: start-up, then reset, integration
  // and latch of each bit. A late reference arrives where a search begun by the request would be.
  localparam int PD = 0, WRITE = 1, RESET = 2, CAL = 3, WRITE_CAL = 4, REF_LOSS = 5, REF_LATE = 6;
  localparam int KINDS = 7;
  localparam int BINS = 16;
  localparam int PD_VARIANTS = 6;
  localparam int WAITING_EVENTS = 4;
  localparam int CALIBRATION = STARTUP + 5 * BIT_PERIODS;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       wr;
  logic [4:0] wdata;
  logic       cal;
  logic       pd;
  logic       decision;
  logic       ref_ok;
  bit         reference = 1'b1;
  logic [4:0] code;
  logic [4:0] code_out;
  logic       cal_done;
  logic [4:0] trial;
  logic       ramp_reset;
  logic       sample;
  logic       loop_pd;

  boclin_tune dut (.clk, .rst_n, .wr, .wdata, .cal, .pd, .decision, .ref_ok, .code, .code_out, .cal_done,
                   .trial, .ramp_reset, .sample, .loop_pd);

  // 40 MHz reference on a 12.5 ns grid, stopped while clock_on is low
  bit clock_on = 1'b1;
  int cycles = 0;

  initial forever begin
    #(PERIOD / 2);
    if (clock_on)
      clk = ~clk;
  end

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_BOUND)
      $fatal(1, "no result after %0d cycles", CYCLE_BOUND);
  end

  // die threshold, in codes: the ramp passes k Vr while trial < x, so a whole search returns x - 1
  // (0 for x = 0); a new x is dealt once the last one has loaded
  int x = 0;
  bit x_used = 1'b1;
  int x_deck [33];
  int x_left = 0;
  integer deck_seed = DECK_SEED;

  // reference model, counting periods from the first start-up period
  int step = -1;
  logic [4:0] result;
  logic [4:0] ref_code;
  logic       ref_cal_done;
  logic       ref_pending;
  logic       ref_cal_last;
  logic [4:0] ref_trial;
  logic       ref_ramp_reset;
  logic       ref_sample;
  logic       ref_loop_pd;
  bit         ref_check = 1'b0;
  int loads = 0;
  int restarts = 0;
  bit [31:0] codes_loaded = '0;

  // dealt while the search is idle, from a shuffled deck of all 33 values
  always @(negedge clk)
    if (step < 0 && x_used) begin
      if (x_left == 0) begin
        for (int index = 0; index < 33; index++)
          x_deck[index] = index;
        for (int index = 32; index > 0; index--) begin
          int other, value;
          other = $unsigned($random(deck_seed)) % (index + 1);
          value = x_deck[index];
          x_deck[index] = x_deck[other];
          x_deck[other] = value;
        end
        x_left = 33;
      end
      x_left--;
      x = x_deck[x_left];
      x_used = 1'b0;
    end

  task automatic ref_outputs;
    int index, phase;
    if (step < 0) begin
      {ref_loop_pd, ref_ramp_reset, ref_sample, ref_trial} = {3'b110, 5'b00000};
    end else if (step < STARTUP) begin
      {ref_loop_pd, ref_ramp_reset, ref_sample, ref_trial} = {3'b010, 5'b10000};
    end else begin
      index = (step - STARTUP) / BIT_PERIODS;
      phase = (step - STARTUP) % BIT_PERIODS;
      ref_loop_pd = 1'b0;
      ref_ramp_reset = phase == WINDOW + 1;
      ref_sample = phase == WINDOW;
      ref_trial = result | (5'b10000 >> (phase == WINDOW + 1 ? index + 1 : index));
    end
  endtask

  task automatic ref_edge;
    bit rise, load, valid;
    int index;
    rise = cal === 1'b1 && ref_cal_last === 1'b0;
    ref_cal_last = cal;
    load = 1'b0;

    // the reference check as the last edge found it, and as the loop's detector gives it now
    valid = ref_check;
    ref_check = !pd && step >= 0 && reference;

    if (pd)
      step = -1;
    else if (rise) begin
      step = 0;
      result = '0;
    end else if (wr)
      step = -1;
    else if (step < 0) begin
      if (ref_pending) begin
        step = 0;
        result = '0;
      end
    end else if (!valid) begin
      step = 0;
      result = '0;
      restarts++;
    end else if (step >= STARTUP && (step - STARTUP) % BIT_PERIODS == WINDOW) begin
      index = (step - STARTUP) / BIT_PERIODS;
      if ((result | (5'b10000 >> index)) < x)
        result = result | (5'b10000 >> index);
      if (index == 4) begin
        load = 1'b1;
        step = -1;
      end else
        step++;
    end else
      step++;

    if (rise) begin
      ref_pending = 1'b1;
      ref_cal_done = 1'b0;
    end else if (wr || load) begin
      ref_pending = 1'b0;
      ref_cal_done = 1'b1;
    end
    if (wr)
      ref_code = wdata;
    else if (load) begin
      ref_code = result;
      codes_loaded[result] = 1'b1;
      loads++;
      x_used = 1'b1;
    end
    ref_outputs();
  endtask

  always @(posedge clk)
    if (rst_n === 1'b1)
      ref_edge();

  always @(negedge rst_n) begin
    ref_code = RESET_CODE;
    ref_cal_done = 1'b0;
    ref_pending = 1'b1;
    ref_cal_last = 1'b0;
    ref_check = 1'b0;
    step = -1;
    ref_outputs();
  end

  always @(posedge pd) begin
    ref_check = 1'b0;
    step = -1;
    ref_outputs();
  end

  // behavioural loop, sampled in the middle of each period; a decision follows the protocol only
  // when the loop was on with its reference for STARTUP periods before the release, the trial was
  // held from its reset period through the latch, the window was WINDOW periods and the reference
  // stayed, and is the wrong one otherwise
  logic latched = 1'b0;
  bit powered_down = 1'b1;
  bit sample_high = 1'b0;
  int warm = 0;
  int reference_warm = 0;
  int resets = 0;
  int ramp = -1;
  bit settled = 1'b0;
  logic [4:0] held;
  int latches = 0;
  int broken = 0;
  bit [4:0] lost_latch = '0;

  assign decision = latched & ~loop_pd & ~pd;

  // the detector reads no reference while the loop is off
  assign ref_ok = reference & ~loop_pd & ~pd;

  always @(posedge loop_pd or posedge pd) begin
    latched = 1'b0;
    powered_down = 1'b1;
  end

  task automatic loop_period;
    bit rising, good;
    rising = sample === 1'b1 && !sample_high;
    sample_high = sample === 1'b1;
    if (loop_pd !== 1'b0 || pd !== 1'b0 || powered_down) begin
      warm = 0;
      reference_warm = 0;
      resets = 0;
      ramp = -1;
      settled = 1'b0;
      powered_down = 1'b0;
    end
    if (loop_pd === 1'b0 && pd === 1'b0) begin
      warm++;
      reference_warm = reference ? reference_warm + 1 : 0;

      // comparator latch on the edge that opened this period
      if (rising) begin
        good = settled && reference_warm > 0 && ramp == WINDOW && ramp_reset === 1'b0 && trial === held;
        latched = good ? trial < x : !(trial < x);
        latches++;
        broken += !good;
        if (reference_warm == 0)
          for (int bit_index = 0; bit_index < 5; bit_index++)
            if (trial[bit_index] && (trial & ((5'b1 << bit_index) - 5'b1)) == '0)
              lost_latch[bit_index] = 1'b1;
      end

      // replica ramp
      if (ramp_reset === 1'b1) begin
        resets = ramp == 0 && trial === held ? resets + 1 : 1;
        held = trial;
        ramp = 0;
        settled = 1'b0;
      end else if (ramp == 0) begin
        settled = warm - 1 >= STARTUP && reference_warm - 1 >= STARTUP && resets >= 1 && trial === held;
        ramp = 1;
      end else if (ramp > 0) begin
        settled = settled && reference_warm > 0 && trial === held;
        ramp++;
      end
    end
  endtask

  always @(negedge clk)
    loop_period();

  // comparison with the reference model
  int failures = 0;
  int samples = 0;
  logic [18:0] rose = '0;
  logic [18:0] fell = '0;
  logic [18:0] last_outputs = 'x;

  function automatic string show(input logic [18:0] outputs);
    return $sformatf("code %b code_out %b cal_done %b trial %b ramp_reset %b sample %b loop_pd %b",
                     outputs[18:14], outputs[13:9], outputs[8], outputs[7:3], outputs[2], outputs[1], outputs[0]);
  endfunction

  task automatic compare(input string where);
    logic [18:0] outputs, expected;
    outputs = {code, code_out, cal_done, trial, ramp_reset, sample, loop_pd};
    expected = {ref_code, ref_code, ref_cal_done, ref_trial, ref_ramp_reset, ref_sample, ref_loop_pd};
    samples++;
    if (outputs !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("%0t ps, %s, step %0d: %s, expected %s", $realtime, where, step, show(outputs), show(expected));
    end
    for (int index = 0; index < 19; index++)
      if (!$isunknown(outputs[index]) && !$isunknown(last_outputs[index])) begin
        rose[index] |= outputs[index] & ~last_outputs[index];
        fell[index] |= ~outputs[index] & last_outputs[index];
      end
    last_outputs = outputs;
  endtask

  always @(negedge clk)
    compare("mid-period");

  // stimulus
  integer seed = SEED;
  bit [BINS-1:0] covered [KINDS];
  bit [PD_VARIANTS-1:0] variants = '0;
  bit [31:0] codes_written = '0;
  int write_deck [32];
  int write_left = 0;
  int writes = 0;
  int power_downs = 0;
  int reset_pulses = 0;
  int losses = 0;
  int arrivals = 0;
  bit [WAITING_EVENTS-1:0] waiting = '0;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // an offset into the half period after a falling edge that keeps clear of both edges
  function automatic real off_edge();
    return 0.5 + 0.5 * draw(23);
  endfunction

  function automatic int bin_of(input int at);
    int index, phase;
    if (at < 0)
      return -1;
    if (at < STARTUP - 1)
      return 0;
    if (at == STARTUP - 1)
      return 1;
    index = (at - STARTUP) / BIT_PERIODS;
    phase = (at - STARTUP) % BIT_PERIODS;
    return phase < WINDOW ? 2 + 3 * index : phase == WINDOW ? 3 + 3 * index : 4 + 3 * index;
  endfunction

  function automatic string bin_name(input int bin);
    if (bin == 0)
      return "start-up";
    return $sformatf("bit %0d %s", 4 - (bin - 1) / 3, (bin - 1) % 3 == 0 ? "reset" : (bin - 1) % 3 == 1 ? "integration" : "latch");
  endfunction

  function automatic int target_step(input int bin);
    int index;
    if (bin == 0)
      return 1 + draw(STARTUP - 2);
    index = (bin - 1) / 3;
    case ((bin - 1) % 3)
      0: return STARTUP - 1 + BIT_PERIODS * index;
      1: return STARTUP + BIT_PERIODS * index + draw(WINDOW);
      default: return STARTUP + BIT_PERIODS * index + WINDOW;
    endcase
  endfunction

  // a loss in the last period of a window, so that the latch takes a ramp without its reference
  function automatic int loss_step(input int bin);
    if (bin > 0 && (bin - 1) % 3 == 1)
      return STARTUP + BIT_PERIODS * ((bin - 1) / 3) + WINDOW - 1;
    return target_step(bin);
  endfunction

  task automatic next_write(output logic [4:0] value);
    if (write_left == 0) begin
      for (int index = 0; index < 32; index++)
        write_deck[index] = index;
      for (int index = 31; index > 0; index--) begin
        int other, swap;
        other = draw(index + 1);
        swap = write_deck[index];
        write_deck[index] = write_deck[other];
        write_deck[other] = swap;
      end
      write_left = 32;
    end
    write_left--;
    value = write_deck[write_left];
    codes_written[value] = 1'b1;
    writes++;
  endtask

  task automatic periods(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_step(input int target);
    int waited = 0;
    while (step != target && waited < STEP_BOUND) begin
      @(negedge clk);
      waited++;
    end
    if (step != target) begin
      failures++;
      $display("%0t ps: step %0d never reached", $realtime, target);
    end
  endtask

  task automatic wait_idle;
    int waited = 0;
    while ((step >= 0 || ref_pending) && waited < STEP_BOUND) begin
      @(negedge clk);
      waited++;
    end
    if (step >= 0 || ref_pending) begin
      failures++;
      $display("%0t ps: search never ended", $realtime);
    end
  endtask

  // one clocked strobe of wr, cal or both, set at a falling edge
  task automatic strobe(input bit write, input bit request, input int hold);
    if (write)
      next_write(wdata);
    wr = write;
    cal = request;
    periods(1);
    wr = 1'b0;
    if (hold > 1)
      periods(hold - 1);
    cal = 1'b0;
  endtask

  task automatic reset_pulse(input int hold);
    #(off_edge()) rst_n = 1'b0;
    reset_pulses++;
    #0.1 compare("after reset edge");
    periods(hold);
    #(off_edge()) rst_n = 1'b1;
  endtask

  task automatic power_down(input int variant);
    #(off_edge()) pd = 1'b1;
    power_downs++;
    variants[variant] = 1'b1;
    #0.1 compare("after pd edge");
    periods(1);
    case (variant)
      0: periods(1 + draw(20));
      1: begin
        // clock stopped low under pd, restarted between two grid points, with pd released before
        // or after it restarts
        clock_on = 1'b0;
        repeat (4) begin
          #(PERIOD / 2 * (2 + draw(16)));
          compare("clock stopped");
        end
        if (draw(2))
          #(1 + draw(5)) pd = 1'b0;
        #(6 + draw(5)) clock_on = 1'b1;
        periods(1);
      end
      2: begin
        strobe(1'b0, 1'b1, 1 + draw(3));
        periods(2);
      end
      3: begin
        strobe(1'b1, 1'b0, 1);
        periods(2);
      end
      4: begin
        reset_pulse(1 + draw(3));
        periods(3);
      end
      default: begin
        strobe(1'b1, 1'b1, 1 + draw(3));
        periods(2);
      end
    endcase
    if (pd)
      #(off_edge()) pd = 1'b0;
  endtask

  // the reference gone for a few periods, or for longer than a whole calibration
  task automatic reference_gap;
    #(off_edge()) reference = 1'b0;
    losses++;
    periods(draw(2) ? 1 + draw(4) : CALIBRATION + draw(40));
    #(off_edge()) reference = 1'b1;
  endtask

  // a request while the reference is missing, a request, write, pd or reset while it stays missing,
  // and its arrival where the search would be in the given phase or a whole calibration later
  task automatic late_reference(input int bin);
    int delay, early, happening;
    #(off_edge()) reference = 1'b0;
    periods(1 + draw(3));
    strobe(1'b0, 1'b1, 1);
    delay = target_step(bin) + (draw(3) == 0 ? CALIBRATION : 0);
    covered[REF_LATE][bin] = 1'b1;

    happening = draw(WAITING_EVENTS + 2);
    early = draw(delay + 1);
    periods(early);
    if (happening < WAITING_EVENTS)
      waiting[happening] = 1'b1;
    case (happening)
      0: strobe(1'b0, 1'b1, 1 + draw(3));
      1: strobe(1'b1, 1'b0, 1);
      2: power_down(0);
      3: reset_pulse(1 + draw(3));
      default: ;
    endcase
    periods(delay - early);
    #(off_edge()) reference = 1'b1;
    arrivals++;
  endtask

  // start a search, then place one event in the given phase of it
  task automatic scenario(input int kind, input int bin);
    int target;
    wait_idle();
    if (kind == REF_LATE)
      late_reference(bin);
    else begin
      strobe(1'b0, 1'b1, 1);
      target = kind == REF_LOSS ? loss_step(bin) : target_step(bin);
      wait_step(target);
      if (bin_of(step) >= 0)
        covered[kind][bin_of(step)] = 1'b1;
      case (kind)
        PD: power_down(bin % PD_VARIANTS);
        WRITE: strobe(1'b1, 1'b0, 1);
        RESET: reset_pulse(1 + draw(3));
        CAL: strobe(1'b0, 1'b1, 1 + draw(3));
        REF_LOSS: reference_gap();
        default: strobe(1'b1, 1'b1, 1 + draw(3));
      endcase
    end

    // let the search that follows run whole, then a host write while idle
    wait_idle();
    periods(1 + draw(4));
    strobe(1'b1, 1'b0, 1);
    periods(1 + draw(4));
  endtask

  initial begin
    for (int kind = 0; kind < KINDS; kind++)
      covered[kind] = '0;

    // power-up under pd with the reference still off, rst_n released while pd is high, then a
    // calibration after pd falls that waits for the reference
    #3 rst_n = 1'b0;
    pd = 1'b1;
    reference = 1'b0;
    wr = 1'b0;
    wdata = '0;
    cal = 1'b0;
    #0.1 compare("power-up reset");
    periods(3);
    #(off_edge()) rst_n = 1'b1;
    periods(20);
    #(off_edge()) pd = 1'b0;
    periods(CALIBRATION + 20);
    #(off_edge()) reference = 1'b1;
    arrivals++;
    wait_idle();

    for (int kind = 0; kind < KINDS; kind++)
      for (int bin = 0; bin < BINS; bin++)
        scenario(kind, bin);
    periods(4);

    // coverage
    for (int kind = 0; kind < KINDS; kind++)
      for (int bin = 0; bin < BINS; bin++)
        if (!covered[kind][bin]) begin
          failures++;
          $display("%s never met in %s", kind == PD ? "pd" : kind == WRITE ? "write" : kind == RESET ? "reset" :
                   kind == CAL ? "cal" : kind == WRITE_CAL ? "write with cal" : kind == REF_LOSS ? "reference loss" :
                   "late reference", bin_name(bin));
        end
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (!lost_latch[bit_index]) begin
        failures++;
        $display("no latch of bit %0d without its reference", bit_index);
      end
    for (int happening = 0; happening < WAITING_EVENTS; happening++)
      if (!waiting[happening]) begin
        failures++;
        $display("%s never met while the reference was missing",
                 happening == 0 ? "cal" : happening == 1 ? "write" : happening == 2 ? "pd" : "reset");
      end
    for (int variant = 0; variant < PD_VARIANTS; variant++)
      if (!variants[variant]) begin
        failures++;
        $display("pd variant %0d never run", variant);
      end
    for (int value = 0; value < 32; value++) begin
      if (!codes_written[value]) begin
        failures++;
        $display("code %0d never written", value);
      end
      if (!codes_loaded[value]) begin
        failures++;
        $display("code %0d never loaded by a calibration", value);
      end
    end
    for (int index = 0; index < 19; index++)
      if (!rose[index] || !fell[index]) begin
        failures++;
        $display("output bit %0d (%s) did not toggle both ways", index, show(19'b1 << index));
      end

    $display("%0d cycles, %0d calibrations loaded, %0d writes, %0d resets, %0d power-downs, %0d reference losses, %0d late references, %0d restarts without reference, %0d latches, %0d broken, %0d samples",
             cycles, loads, writes, reset_pulses, power_downs, losses, arrivals, restarts, latches, broken, samples);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
