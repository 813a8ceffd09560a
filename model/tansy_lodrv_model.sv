// Playback of one switch pair's settled gate waveforms over the LO period.
`timescale 1ns / 1ns

module tansy_lodrv_model #(
  parameter string PAIR = "a"  // reads the file named by +gates_a or +gates_b
) (
  input  real time_s,   // model time
  output real vp,       // LOAP or LOBP
  output real vn,       // LOAN or LOBN
  output real period    // LO period of the file
);
  import tansy_model_pkg::*;

  localparam int MAX_POINTS = 1024;

  // One period of zeros until the file is read
  string path;
  int    points = 64;
  real   cycle = 1.0;
  real   vp_values [0:MAX_POINTS - 1];
  real   vn_values [0:MAX_POINTS - 1];
  bit    ready = 0;

  // WAVEFORM FILE
  initial begin
    string line, where;
    int file, number, code;
    bit found;
    if (PAIR == "a") found = $value$plusargs("gates_a=%s", path);
    else found = $value$plusargs("gates_b=%s", path);
    if (!found) $fatal(1, "+gates_%s=FILE is missing", PAIR);
    open_table(path, "gates", file, number);
    next_line(file, path, number, line, where);
    expect_word(line, where, "pair");
    expect_word(line, where, PAIR);
    expect_done(line, where);
    next_line(file, path, number, line, where);
    expect_word(line, where, "code");
    take_whole(line, where, code);
    expect_done(line, where);
    if (code < -4 || code > 3) $fatal(1, "%s: code %0d lies outside -4 to 3", where, code);
    next_line(file, path, number, line, where);
    expect_word(line, where, "period");
    take_real(line, where, cycle);
    expect_done(line, where);
    if (!(cycle > 0.0)) $fatal(1, "%s: the period is not positive", where);
    next_line(file, path, number, line, where);
    expect_word(line, where, "points");
    take_whole(line, where, points);
    expect_done(line, where);
    if (points < 64 || points > MAX_POINTS) $fatal(1, "%s: %0d points, outside 64 to %0d", where, points, MAX_POINTS);
    for (int k = 0; k < points; k++) begin
      next_line(file, path, number, line, where);
      take_real(line, where, vp_values[k]);
      take_real(line, where, vn_values[k]);
      expect_done(line, where);
    end
    close_table(file, path, number);
    ready = 1;
  end

  // LINEAR INTERPOLATION IN PHASE
  // Sample k lies at phase k / points, and the last sample runs on to the first.
  // The waveform is fixed once read, so the lookup waits on its inputs and on ready only. With @* Icarus
  // would watch every sample, which makes it slow to compile.
  always @(time_s, ready) begin
    real position, u;
    int k, next;
    position = time_s / cycle;
    position = (position - $floor(position)) * points;
    k = $rtoi(position);
    if (k > points - 1) k = points - 1;
    u = position - k;
    next = k + 1;
    if (next == points) next = 0;
    vp = vp_values[k] + u * (vp_values[next] - vp_values[k]);
    vn = vn_values[k] + u * (vn_values[next] - vn_values[k]);
    period = cycle;
  end

endmodule
