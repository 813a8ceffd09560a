// Real-number model of tansy-mixer, driven by two RF tones and written to a text file.
`timescale 1ns / 1ns

module tansy_mixer_model;
  import tansy_model_pkg::*;

  localparam real TWO_PI = 6.283185307179586;
  localparam int  START = 0, PREDICT = 1, CORRECT = 2;

  // RUN SETTINGS
  string table_folder, gates_a, gates_b, out_path;
  real   vrf1, vrf2, f1, f2, stop_time;
  int    steps, every;

  // NODES
  real c_d1, c_d2, c_ifp, c_ifn, vdd;
  real v_d1, v_d2, v_ifp, v_ifn;                      // state at the current step
  real probe_time, vrf, probe_d1, probe_d2, probe_ifp, probe_ifn;  // where the blocks are evaluated
  real slope_d1, slope_d2, slope_ifp, slope_ifn;      // derivatives at the probe
  real start_d1, start_d2, start_ifp, start_ifn;      // derivatives at the step's start

  // BLOCK OUTPUTS
  real  loap, loan, lobp, lobn, period_a, period_b;
  real  i1, i2, i_ap, i_an, i_bp, i_bn, i_lp, i_ln;
  logic out_gm, out_ap, out_an, out_bp, out_bn, out_load;

  // RUN STATE
  logic   clock = 0;
  int     phase;  // START, which is 0, until the first clock edge
  int     step, last_step, rows, out_file;
  real    dt;
  longint clamped_gm, clamped_ap, clamped_an, clamped_bp, clamped_bn, clamped_load;

  // PLUSARGS AND NODE TABLE
  task automatic text_arg(input string name, output string value);
    if (!$value$plusargs({name, "=%s"}, value)) $fatal(1, "+%s= is missing", name);
  endtask

  task automatic real_arg(input string name, output real value);
    string text;
    text_arg(name, text);
    if (!is_number(text)) $fatal(1, "+%s=%s is not a number", name, text);
    value = text.atoreal();
  endtask

  task automatic whole_arg(input string name, input int fallback, output int value);
    string text;
    value = fallback;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_whole(text)) $fatal(1, "+%s=%s is not a whole number", name, text);
      value = text.atoi();
    end
  endtask

  task automatic node_value(input int file, input string path, inout int number, input string name, output real value);
    string line, where;
    next_line(file, path, number, line, where);
    expect_word(line, where, name);
    take_real(line, where, value);
    expect_done(line, where);
  endtask

  initial begin
    string path;
    int file, number;
    text_arg("tables", table_folder);
    text_arg("gates_a", gates_a);
    text_arg("gates_b", gates_b);
    text_arg("out", out_path);
    real_arg("vrf1", vrf1);
    real_arg("vrf2", vrf2);
    real_arg("f1", f1);
    real_arg("f2", f2);
    real_arg("stop", stop_time);
    whole_arg("steps", 256, steps);
    whole_arg("every", 8, every);
    if (!(f1 > 0.0 && f2 > 0.0 && stop_time > 0.0) || steps < 16 || every < 1)
      $fatal(1, "+f1, +f2 and +stop must be positive, +steps at least 16 and +every at least 1");

    path = {table_folder, "/nodes.tab"};
    open_table(path, "nodes", file, number);
    node_value(file, path, number, "c_d1", c_d1);
    node_value(file, path, number, "c_d2", c_d2);
    node_value(file, path, number, "c_ifp", c_ifp);
    node_value(file, path, number, "c_ifn", c_ifn);
    node_value(file, path, number, "v_d1", v_d1);
    node_value(file, path, number, "v_d2", v_d2);
    node_value(file, path, number, "v_ifp", v_ifp);
    node_value(file, path, number, "v_ifn", v_ifn);
    node_value(file, path, number, "vdd", vdd);
    close_table(file, path, number);
    if (!(c_d1 > 0.0 && c_d2 > 0.0 && c_ifp > 0.0 && c_ifn > 0.0 && vdd > 0.0))
      $fatal(1, "%s: a capacitance or vdd is not positive", path);
  end

  // BLOCKS
  tansy_lodrv_model #(.PAIR("a")) gates_pair_a (.time_s(probe_time), .vp(loap), .vn(loan), .period(period_a));
  tansy_lodrv_model #(.PAIR("b")) gates_pair_b (.time_s(probe_time), .vp(lobp), .vn(lobn), .period(period_b));

  tansy_gm_model gm (.vd1(probe_d1), .vd2(probe_d2), .vrf(vrf), .i1(i1), .i2(i2), .outside(out_gm));

  tansy_switch_model #(.NAME("ap")) switch_ap (.vg(loap), .vs(probe_d1), .vd(probe_ifp), .current(i_ap), .outside(out_ap));
  tansy_switch_model #(.NAME("an")) switch_an (.vg(loan), .vs(probe_d1), .vd(probe_ifn), .current(i_an), .outside(out_an));
  tansy_switch_model #(.NAME("bp")) switch_bp (.vg(lobp), .vs(probe_d2), .vd(probe_ifn), .current(i_bp), .outside(out_bp));
  tansy_switch_model #(.NAME("bn")) switch_bn (.vg(lobn), .vs(probe_d2), .vd(probe_ifp), .current(i_bn), .outside(out_bn));

  tansy_load_model load (.vifp(probe_ifp), .vifn(probe_ifn), .ilp(i_lp), .iln(i_ln), .outside(out_load));

  // NODE EQUATIONS
  // c_d1  dv_d1/dt  = iAP + iAN - i1
  // c_d2  dv_d2/dt  = iBP + iBN - i2
  // c_ifp dv_ifp/dt = iLP - iAP - iBN
  // c_ifn dv_ifn/dt = iLN - iAN - iBP
  // Heun's step for D1, with f the right-hand side over c_d1:
  //   predictor  v_d1' = v_d1(t) + dt f(t, v(t))
  //   corrector  v_d1(t + dt) = v_d1(t) + dt/2 [f(t, v(t)) + f(t + dt, v')]
  // and the same for D2, IFP and IFN.
  function automatic real rf_at(real time_s);
    return vrf1 * $cos(TWO_PI * f1 * time_s) + vrf2 * $cos(TWO_PI * f2 * time_s);
  endfunction

  always @* begin
    slope_d1 = (i_ap + i_an - i1) / c_d1;
    slope_d2 = (i_bp + i_bn - i2) / c_d2;
    slope_ifp = (i_lp - i_ap - i_bn) / c_ifp;
    slope_ifn = (i_ln - i_an - i_bp) / c_ifn;
  end

  // OUTPUT FILE
  task automatic write_row;
    real time_s;
    time_s = step * dt;
    if (!(v_d1 == v_d1 && v_d2 == v_d2 && v_ifp == v_ifp && v_ifn == v_ifn)
        || v_d1 * v_d1 + v_d2 * v_d2 + v_ifp * v_ifp + v_ifn * v_ifn > 1e6)
      $fatal(1, "the node voltages diverged at %g s", time_s);
    $fwrite(out_file, "%.10e %.10e %.10e %.10e %.10e %.10e %.10e\n",
            time_s, rf_at(time_s), v_ifp - v_ifn, v_d1, v_d2, v_ifp, v_ifn);
    rows++;
  endtask

  task automatic count_clamped;
    clamped_gm += out_gm;
    clamped_ap += out_ap;
    clamped_an += out_an;
    clamped_bp += out_bp;
    clamped_bn += out_bn;
    clamped_load += out_load;
  endtask

  // RUN
  // A step takes two clock cycles: the blocks see the state at the step's start, then the predictor.
  // The clock has nothing to do with model time, which is step * dt.
  initial forever #1 clock = ~clock;

  always @(posedge clock) begin
    case (phase)
      START: begin
        if (period_a - period_b > 1e-9 * period_a || period_b - period_a > 1e-9 * period_a)
          $fatal(1, "the LO periods of %s (%g s) and %s (%g s) differ", gates_a, period_a, gates_b, period_b);
        dt = period_a / steps;
        last_step = $rtoi($ceil(stop_time / dt - 1e-6));
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "%s cannot be opened for writing", out_path);
        $fwrite(out_file, "tansy-model-output\ncolumns time vrf vif vd1 vd2 vifp vifn\n");
        step = 0;
        rows = 0;
        write_row();
        probe_time <= 0.0;
        vrf <= rf_at(0.0);
        probe_d1 <= v_d1;
        probe_d2 <= v_d2;
        probe_ifp <= v_ifp;
        probe_ifn <= v_ifn;
        phase <= PREDICT;
      end

      PREDICT: begin
        count_clamped();
        start_d1 = slope_d1;
        start_d2 = slope_d2;
        start_ifp = slope_ifp;
        start_ifn = slope_ifn;
        probe_time <= (step + 1) * dt;
        vrf <= rf_at((step + 1) * dt);
        probe_d1 <= v_d1 + dt * slope_d1;
        probe_d2 <= v_d2 + dt * slope_d2;
        probe_ifp <= v_ifp + dt * slope_ifp;
        probe_ifn <= v_ifn + dt * slope_ifn;
        phase <= CORRECT;
      end

      CORRECT: begin
        count_clamped();
        v_d1 = v_d1 + 0.5 * dt * (start_d1 + slope_d1);
        v_d2 = v_d2 + 0.5 * dt * (start_d2 + slope_d2);
        v_ifp = v_ifp + 0.5 * dt * (start_ifp + slope_ifp);
        v_ifn = v_ifn + 0.5 * dt * (start_ifn + slope_ifn);
        step++;
        if (step % every == 0) write_row();
        if (step >= last_step) begin
          $fwrite(out_file, "end %0d\n", rows);
          $fclose(out_file);
          $display("clamped gm %0d", clamped_gm);
          $display("clamped switch_ap %0d", clamped_ap);
          $display("clamped switch_an %0d", clamped_an);
          $display("clamped switch_bp %0d", clamped_bp);
          $display("clamped switch_bn %0d", clamped_bn);
          $display("clamped load %0d", clamped_load);
          $finish;
        end
        probe_time <= step * dt;
        vrf <= rf_at(step * dt);
        probe_d1 <= v_d1;
        probe_d2 <= v_d2;
        probe_ifp <= v_ifp;
        probe_ifn <= v_ifn;
        phase <= PREDICT;
      end

      default: $fatal(1, "unknown phase %0d", phase);
    endcase
  end

endmodule
