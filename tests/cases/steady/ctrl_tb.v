// Plant for the steady bench controller that pulses each leg's flags from the codes it drives.
`timescale 1ps/1ps
module ctrl_tb;
  localparam PULSE = 100;       // ps, width of a flag's high pulse

  reg [3:0] pins = 4'b0000;     // FON_A, FOFF_A, FON_B, FOFF_B
  reg [3:0] td_start, pw_start;
  wire fon_a = pins[0];
  wire foff_a = pins[1];
  wire fon_b = pins[2];
  wire foff_b = pins[3];
  reg [8*16-1:0] plant;         // up to 16 characters
  integer on_a, off_a, on_b, off_b;
  integer period, cadence, cycles;

  // Phase of each flag in per mille of the period. FOFF_A rises just after the controller's
  // clock edge at half the period, as it does in the block.
  function integer phase(input integer which);
    case (which)
      0: phase = 300;
      1: phase = 550;
      2: phase = 800;
      default: phase = 50;
    endcase
  endfunction

  // Whether a flag rises now: FON when the turn-on is early, FOFF when the turn-off is late
  function wanted(input integer which);
    integer leg, td, stop, decision, shift;
    begin
      leg = which / 2;
      td = leg ? steady_ctrl.td_b : steady_ctrl.td_a;
      stop = td + (leg ? steady_ctrl.pw_b : steady_ctrl.pw_a);
      decision = ($time + period / 2) / (cadence * period);

      // Plants that ignore the codes
      if (plant == "alternate")
        wanted = decision % 2 == 0;
      else if (plant == "pairs")
        wanted = decision / 2 % 2 == 0;
      else if (plant == "odd")
        wanted = $time / period % 2 == 1;

      // Targets, 3 codes later on every other decision for the moving plant
      else begin
        shift = (plant == "moving" && decision % 2) ? 3 : 0;
        if (which % 2 == 0)
          wanted = td < (leg ? on_b : on_a) + shift;
        else
          wanted = stop > (leg ? off_b : off_a) + shift;
      end
    end
  endfunction

  task automatic pulses(input integer which);
    integer n;
    begin
      n = 0;
      forever begin
        #(n * period + phase(which) * period / 1000 - $time);
        if (wanted(which) && plant == "falling")
          pins[which] = 1'b0;
        else if (wanted(which)) begin
          pins[which] = plant == "xpulse" ? 1'bx : 1'b1;
          #PULSE pins[which] = 1'b0;
        end
        n = n + 1;
      end
    end
  endtask

  // The falling plant's flags fall when wanted and all rise again in the middle of the period
  // after each decision, which the controller does not read
  task raise;
    forever begin
      #(cadence * period - $time % (cadence * period));
      pins = 4'b1111;
    end
  endtask

  // FLAG AND START PINS
  // The controller is left a root module of its own, as it is under d_cosim, so that iverilog's
  // -P steady_ctrl options reach it. Its inputs are therefore forced rather than connected.
  initial begin
    force steady_ctrl.fon_a = fon_a;
    force steady_ctrl.foff_a = foff_a;
    force steady_ctrl.fon_b = fon_b;
    force steady_ctrl.foff_b = foff_b;
    force steady_ctrl.td_start = td_start;
    force steady_ctrl.pw_start = pw_start;
  end

  // PLUSARGS
  initial begin
    period = steady_ctrl.PERIOD;
    cadence = steady_ctrl.CADENCE;
    cycles = steady_ctrl.CYCLES;
    if (!$value$plusargs("plant=%s", plant)) plant = "target";
    if (!($value$plusargs("on_a=%d", on_a) && $value$plusargs("off_a=%d", off_a)
          && $value$plusargs("on_b=%d", on_b) && $value$plusargs("off_b=%d", off_b))) begin
      $display("error: +on_a, +off_a, +on_b and +off_b are all needed");
      $finish;
    end
    // Start codes in binary, so that a case can give x or z bits
    if (!($value$plusargs("td_start=%b", td_start) && $value$plusargs("pw_start=%b", pw_start))) begin
      $display("error: +td_start and +pw_start are both needed");
      $finish;
    end
    if (plant != "target" && plant != "moving" && plant != "alternate" && plant != "pairs" && plant != "odd"
        && plant != "xpulse" && plant != "falling" && plant != "high" && plant != "low" && plant != "z") begin
      $display("error: no plant %0s", plant);
      $finish;
    end

    // FLAGS AND END
    fork
      if (plant == "high") pins = 4'b1111;
      else if (plant == "z") pins = 4'bzzzz;
      else if (plant == "falling") fork
        pins = 4'b1111;
        raise;
        pulses(0);
        pulses(1);
        pulses(2);
        pulses(3);
      join
      else if (plant != "low") fork
        pulses(0);
        pulses(1);
        pulses(2);
        pulses(3);
      join
      begin
        #((cycles + 3) * period);
        $display("end: settled %0d, leg A td %0d pw %0d, leg B td %0d pw %0d", steady_ctrl.settled,
                 steady_ctrl.td_a, steady_ctrl.pw_a, steady_ctrl.td_b, steady_ctrl.pw_b);
        $finish;
      end
    join
  end
endmodule
