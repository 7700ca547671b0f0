// Searches each leg's turn-on and turn-off codes from that leg's flags, for a bounded count of periods.
`timescale 1ps/1ps
module steady_ctrl(fon_a, foff_a, fon_b, foff_b, td_start, pw_start, td_a, pw_a, td_b, pw_b, settled, running);
  input fon_a, foff_a, fon_b, foff_b;
  input [3:0] td_start, pw_start;   // codes that both legs start from
  output [3:0] td_a, pw_a, td_b, pw_b;
  output reg settled = 0;
  // Rises 1 ps into the run, so that a deck can tell a controller that runs from one that never
  // started (d_cosim runs on with its outputs low when vvp cannot load the program)
  output reg running = 0;

  parameter PERIOD = 6944;      // ps, one carrier period
  parameter START = 0;          // periods at the start codes before the search
  parameter CYCLES = 30;        // periods of search
  parameter CADENCE = 3;        // periods between decisions
  parameter WINDOW = 3;         // last decisions, over which each code's span is taken
  parameter SPREAD = 2;         // the most that a settled code moves over the window
  parameter FIRST_STEP = 4;     // codes, halved at each turn of the search

  localparam DECISIONS = CYCLES / CADENCE;

  // The turn-off is searched as the end code, TD + PW, so that a step of TD leaves it in place
  integer td [0:1];
  integer stop [0:1];
  integer td_step [0:1];
  integer stop_step [0:1];
  integer td_way [0:1];
  integer stop_way [0:1];
  integer td_run [0:1];
  integer stop_run [0:1];
  integer td_lo [0:1];
  integer td_hi [0:1];
  integer stop_lo [0:1];
  integer stop_hi [0:1];
  reg clipped [0:1];
  reg early [0:1];
  reg late [0:1];
  reg undefined = 0;            // a start bit was x or z
  reg clk = 0;
  integer count = 0;
  integer decisions = 0;
  integer leg;

  assign td_a = td[0];
  assign pw_a = stop[0] - td[0];
  assign td_b = td[1];
  assign pw_b = stop[1] - td[1];

  // START CODES
  // The pins are read 1 ps into the run, because d_cosim hands their values to the program at
  // time 0 and a testbench forces them at time 0, in no set order against this block.
  initial begin
    #1;
    if (^{td_start, pw_start} === 1'bx) begin
      undefined = 1;
      $display("error: start codes td %b pw %b are not defined", td_start, pw_start);
    end
    $display("start: td %0d pw %0d", td_start, pw_start);
    for (leg = 0; leg < 2; leg = leg + 1) begin
      td[leg] = td_start;
      stop[leg] = td_start + pw_start;
      td_step[leg] = FIRST_STEP;
      stop_step[leg] = FIRST_STEP;
      td_way[leg] = 0;
      stop_way[leg] = 0;
      td_run[leg] = 0;
      stop_run[leg] = 0;
      td_lo[leg] = td[leg];
      td_hi[leg] = td[leg];
      stop_lo[leg] = stop[leg];
      stop_hi[leg] = stop[leg];
      clipped[leg] = 0;
      early[leg] = 0;
      late[leg] = 0;
    end
    running = 1;
  end

  always #(PERIOD / 2) clk = ~clk;

  // FLAGS: a flag pin rises when its event is seen
  always @(posedge fon_a) early[0] <= 1;
  always @(posedge foff_a) late[0] <= 1;
  always @(posedge fon_b) early[1] <= 1;
  always @(posedge foff_b) late[1] <= 1;

  // One move of a code: the step halves where the search turns and doubles after three moves the
  // same way, up to FIRST_STEP, and a code held at an end of its range that is pushed further is
  // clipped. The doubling lets the search recover from a turn taken on a flag read too early.
  task move(inout integer code, inout integer step, inout integer way, inout integer run,
            input integer want, input integer lowest, input integer highest, inout reg clip);
    begin
      if (way != 0 && want != way) begin
        if (step > 1) step = step / 2;
        run = 0;
      end else begin
        run = run + 1;
        if (run >= 3 && step < FIRST_STEP) begin
          step = step * 2;
          run = 0;
        end
      end
      way = want;
      if ((want > 0 && code >= highest) || (want < 0 && code <= lowest)) clip = 1;
      code = code + want * step;
      if (code > highest) code = highest;
      if (code < lowest) code = lowest;
    end
  endtask

  // SEARCH
  // Codes change every third period. The period after a change is not read, because an edge
  // already on its way through a line when the code changed lands between the old and the new
  // place. The next two periods are read together, because a flag that resolves slowly may rise
  // just after the clock edge that ends its period.
  always @(posedge clk) begin
    if (count >= START && decisions < DECISIONS && (count - START) % CADENCE == CADENCE - 1) begin
      for (leg = 0; leg < 2; leg = leg + 1) begin
        // An early turn-on delays the next one, a late turn-off brings it forward
        move(td[leg], td_step[leg], td_way[leg], td_run[leg], early[leg] ? 1 : -1, 0, 15, clipped[leg]);
        move(stop[leg], stop_step[leg], stop_way[leg], stop_run[leg], late[leg] ? -1 : 1, td[leg], td[leg] + 15, clipped[leg]);

        // Span of each code over the last WINDOW decisions
        if (decisions == DECISIONS - WINDOW) begin
          td_lo[leg] = td[leg]; td_hi[leg] = td[leg];
          stop_lo[leg] = stop[leg]; stop_hi[leg] = stop[leg];
          clipped[leg] = 0;
        end else if (decisions > DECISIONS - WINDOW) begin
          if (td[leg] < td_lo[leg]) td_lo[leg] = td[leg];
          if (td[leg] > td_hi[leg]) td_hi[leg] = td[leg];
          if (stop[leg] < stop_lo[leg]) stop_lo[leg] = stop[leg];
          if (stop[leg] > stop_hi[leg]) stop_hi[leg] = stop[leg];
        end
      end
      $display("search: period %0d, leg A td %0d stop %0d (early %0d, late %0d), leg B td %0d stop %0d (early %0d, late %0d)",
               count + 1, td[0], stop[0], early[0], late[0], td[1], stop[1], early[1], late[1]);
      decisions = decisions + 1;

      // HOLD: the latest turn-on that is not early and the earliest turn-off that is not late
      if (decisions == DECISIONS) begin
        settled <= DECISIONS >= WINDOW && !undefined;
        for (leg = 0; leg < 2; leg = leg + 1) begin
          if (clipped[leg] || td_hi[leg] - td_lo[leg] > SPREAD || stop_hi[leg] - stop_lo[leg] > SPREAD
              || stop_lo[leg] < td_hi[leg] || stop_lo[leg] > td_hi[leg] + 15)
            settled <= 0;
          td[leg] = td_hi[leg];
          stop[leg] = stop_lo[leg] < td_hi[leg] ? td_hi[leg] : (stop_lo[leg] > td_hi[leg] + 15 ? td_hi[leg] + 15 : stop_lo[leg]);
        end
      end
    end
    count <= count + 1;

    if (count < START || (count - START) % CADENCE == CADENCE - 1 || (count - START) % CADENCE == 0) begin
      for (leg = 0; leg < 2; leg = leg + 1) begin
        early[leg] <= 0;
        late[leg] <= 0;
      end
    end
  end
endmodule
