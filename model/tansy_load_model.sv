// IF loads: current from the supply into IFP and IFN, cubic in the node voltage.
`timescale 1ns / 1ns

module tansy_load_model (
  input  real  vifp,
  input  real  vifn,
  output real  ilp,      // from the supply through the load into IFP
  output real  iln,      // the same into IFN
  output logic outside   // vifp or vifn lies off the grid and was clamped
);
  import tansy_model_pkg::*;

  localparam int MAX_POINTS = 64;

  // A grid of four unit steps over zeros until the table is read
  real v_first = 0.0, v_step = 1.0;
  int  v_count = 4;
  real ip_values [0:MAX_POINTS - 1];
  real in_values [0:MAX_POINTS - 1];
  bit  ready = 0;

  // TABLE
  initial begin
    string folder, path, line, where;
    int file, number;
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "+tables=DIR is missing");
    path = {folder, "/load.tab"};
    open_table(path, "load", file, number);
    read_grid(file, path, number, "v", MAX_POINTS, v_first, v_step, v_count);
    for (int k = 0; k < v_count; k++) begin
      next_line(file, path, number, line, where);
      take_real(line, where, ip_values[k]);
      take_real(line, where, in_values[k]);
      expect_done(line, where);
    end
    close_table(file, path, number);
    ready = 1;
  end

  // CUBIC LOOKUP
  int  p0, n0;
  real wp [0:3];
  real wn [0:3];
  bit  out_p, out_n;

  // The table is fixed once read, so the lookup waits on its inputs and on ready only. With @* Icarus
  // would watch every table entry, which makes it slow to compile.
  always @(vifp, vifn, ready) begin
    cubic(vifp, v_first, v_step, v_count, p0, wp[0], wp[1], wp[2], wp[3], out_p);
    cubic(vifn, v_first, v_step, v_count, n0, wn[0], wn[1], wn[2], wn[3], out_n);
    ilp = wp[0] * ip_values[p0] + wp[1] * ip_values[p0 + 1] + wp[2] * ip_values[p0 + 2] + wp[3] * ip_values[p0 + 3];
    iln = wn[0] * in_values[n0] + wn[1] * in_values[n0 + 1] + wn[2] * in_values[n0 + 2] + wn[3] * in_values[n0 + 3];
    outside = out_p | out_n;
  end

endmodule
