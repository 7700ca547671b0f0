// Stand-in for the bench controller that drives its start codes plus fixed offsets and never searches.
`timescale 1ps/1ps
module steady_ctrl(fon_a, foff_a, fon_b, foff_b, td_start, pw_start, td_a, pw_a, td_b, pw_b, settled, running);
  input fon_a, foff_a, fon_b, foff_b;
  input [3:0] td_start, pw_start;
  output [3:0] td_a, pw_a, td_b, pw_b;
  output reg settled = 0;
  output reg running = 0;

  parameter TD_A = 0;           // codes added to the start codes
  parameter PW_A = 0;
  parameter TD_B = 0;
  parameter PW_B = 0;

  assign td_a = td_start + TD_A;
  assign pw_a = pw_start + PW_A;
  assign td_b = td_start + TD_B;
  assign pw_b = pw_start + PW_B;

  initial #1 running = 1;
endmodule
