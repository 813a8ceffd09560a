// Transconductor: drain currents of M1 and M2 as polynomials in the RF voltage, bicubic in D1 and D2.
`timescale 1ns / 1ns

module tansy_gm_model (
  input  real  vd1,
  input  real  vd2,
  input  real  vrf,      // differential RF voltage at the pins
  output real  i1,       // from D1 into the drain of M1
  output real  i2,       // from D2 into the drain of M2
  output logic outside   // vd1 or vd2 lies off the grid and was clamped
);
  import tansy_model_pkg::*;

  localparam int MAX_GRID = 16;
  localparam int MAX_TERMS = 10;  // order 9

  // A grid of four unit steps over zeros until the table is read
  real vd1_first = 0.0, vd1_step = 1.0, vd2_first = 0.0, vd2_step = 1.0;
  int  vd1_count = 4, vd2_count = 4, order = 1;
  real a1 [0:MAX_GRID * MAX_GRID * MAX_TERMS - 1];  // [vd1][vd2][power of vrf] of i1
  real a2 [0:MAX_GRID * MAX_GRID * MAX_TERMS - 1];  // the same for i2
  bit  ready = 0;

  // TABLE
  initial begin
    string folder, path, line, where;
    int file, number, row;
    if (!$value$plusargs("tables=%s", folder)) $fatal(1, "+tables=DIR is missing");
    path = {folder, "/gm.tab"};
    open_table(path, "gm", file, number);
    read_grid(file, path, number, "vd1", MAX_GRID, vd1_first, vd1_step, vd1_count);
    read_grid(file, path, number, "vd2", MAX_GRID, vd2_first, vd2_step, vd2_count);
    next_line(file, path, number, line, where);
    expect_word(line, where, "order");
    take_whole(line, where, order);
    expect_done(line, where);
    if (order < 1 || order > MAX_TERMS - 1) $fatal(1, "%s: order %0d lies outside 1 to %0d", where, order, MAX_TERMS - 1);
    for (int j = 0; j < vd1_count; j++)
      for (int k = 0; k < vd2_count; k++) begin
        next_line(file, path, number, line, where);
        row = (j * vd2_count + k) * MAX_TERMS;
        for (int p = 0; p <= order; p++) take_real(line, where, a1[row + p]);
        for (int p = 0; p <= order; p++) take_real(line, where, a2[row + p]);
        expect_done(line, where);
      end
    close_table(file, path, number);
    ready = 1;
  end

  // BICUBIC COEFFICIENTS, THEN HORNER IN VRF
  int  j0, k0;
  real w1 [0:3];
  real w2 [0:3];
  real c1 [0:MAX_TERMS - 1];
  real c2 [0:MAX_TERMS - 1];
  bit  out_1, out_2;

  // The table is fixed once read, so the lookup waits on its inputs and on ready only. With @* Icarus
  // would watch every table entry, which makes it slow to compile.
  always @(vd1, vd2, vrf, ready) begin
    real weight, sum1, sum2;
    int row;
    cubic(vd1, vd1_first, vd1_step, vd1_count, j0, w1[0], w1[1], w1[2], w1[3], out_1);
    cubic(vd2, vd2_first, vd2_step, vd2_count, k0, w2[0], w2[1], w2[2], w2[3], out_2);
    for (int p = 0; p < MAX_TERMS; p++) begin
      c1[p] = 0.0;
      c2[p] = 0.0;
    end
    for (int j = 0; j < 4; j++)
      for (int k = 0; k < 4; k++) begin
        weight = w1[j] * w2[k];
        row = ((j0 + j) * vd2_count + k0 + k) * MAX_TERMS;
        for (int p = 0; p <= order; p++) begin
          c1[p] += weight * a1[row + p];
          c2[p] += weight * a2[row + p];
        end
      end
    sum1 = c1[order];
    sum2 = c2[order];
    for (int p = order - 1; p >= 0; p--) begin
      sum1 = sum1 * vrf + c1[p];
      sum2 = sum2 * vrf + c2[p];
    end
    i1 = sum1;
    i2 = sum2;
    outside = out_1 | out_2;
  end

endmodule
