// One quad switch: current from its IF node into D1 or D2, tricubic in gate, source and drain voltage.
`timescale 1ns / 1ns

module tansy_switch_model #(
  parameter string NAME = "ap"  // reads switch_NAME.tab
) (
  input  real  vg,       // gate
  input  real  vs,       // D1 or D2
  input  real  vd,       // IFP or IFN
  output real  current,  // from the IF node through the switch into D1 or D2
  output logic outside   // an input lies off the grid and was clamped
);
  import tansy_model_pkg::*;

  localparam int MAX_VG = 32;
  localparam int MAX_VS = 32;
  localparam int MAX_VD = 16;

  // A grid of four unit steps over zeros until the table is read, so that early evaluations stay in range
  real vg_first = 0.0, vg_step = 1.0, vs_first = 0.0, vs_step = 1.0, vd_first = 0.0, vd_step = 1.0;
  int  vg_count = 4, vs_count = 4, vd_count = 4;
  real values [0:MAX_VG * MAX_VS * MAX_VD - 1];  // [vg][vs][vd], vd fastest
  bit  ready = 0;

  // TABLE
  initial begin
    string folder, path, line, where;
    int file, number, row;
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "+tables=DIR is missing");
    path = {folder, "/switch_", NAME, ".tab"};
    open_table(path, "switch", file, number);
    read_grid(file, path, number, "vg", MAX_VG, vg_first, vg_step, vg_count);
    read_grid(file, path, number, "vs", MAX_VS, vs_first, vs_step, vs_count);
    read_grid(file, path, number, "vd", MAX_VD, vd_first, vd_step, vd_count);
    for (int g = 0; g < vg_count; g++)
      for (int s = 0; s < vs_count; s++) begin
        next_line(file, path, number, line, where);
        row = (g * vs_count + s) * vd_count;
        for (int d = 0; d < vd_count; d++) take_real(line, where, values[row + d]);
        expect_done(line, where);
      end
    close_table(file, path, number);
    ready = 1;
  end

  // TRICUBIC LOOKUP
  int  g0, s0, d0;
  real wg [0:3];
  real ws [0:3];
  real wd [0:3];
  bit  out_g, out_s, out_d;

  // The table is fixed once read, so the lookup waits on its inputs and on ready only. With @* Icarus
  // would watch every table entry, which makes it slow to compile.
  always @(vg, vs, vd, ready) begin
    real sum, along_d;
    int row;
    cubic(vg, vg_first, vg_step, vg_count, g0, wg[0], wg[1], wg[2], wg[3], out_g);
    cubic(vs, vs_first, vs_step, vs_count, s0, ws[0], ws[1], ws[2], ws[3], out_s);
    cubic(vd, vd_first, vd_step, vd_count, d0, wd[0], wd[1], wd[2], wd[3], out_d);
    sum = 0.0;
    for (int g = 0; g < 4; g++)
      for (int s = 0; s < 4; s++) begin
        row = ((g0 + g) * vs_count + s0 + s) * vd_count + d0;
        along_d = wd[0] * values[row] + wd[1] * values[row + 1] + wd[2] * values[row + 2] + wd[3] * values[row + 3];
        sum += wg[g] * ws[s] * along_d;
      end
    current = sum;
    outside = out_g | out_s | out_d;
  end

endmodule
