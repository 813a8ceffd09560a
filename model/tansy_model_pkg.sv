// Table-file reading and cubic weights shared by the model's blocks.
`timescale 1ns / 1ns
package tansy_model_pkg;

  localparam real UNIFORM = 1e-6;  // same tolerance on grid steps as measure/model_tables.py

  // WORDS AND NUMBERS
  // Codes rather than escapes, because Icarus reads "\r" as a plain r
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Sign, digits with an optional point, optional exponent. The simulators' own conversions accept
  // a word that only begins with a number, so every word is checked here first.
  function automatic bit is_number(string word);
    int position, mantissa, exponent;
    position = 0;
    mantissa = 0;
    exponent = 0;
    if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
    while (position < word.len() && is_digit(word[position])) begin
      position++;
      mantissa++;
    end
    if (position < word.len() && word[position] == ".") begin
      position++;
      while (position < word.len() && is_digit(word[position])) begin
        position++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 0;
    if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
      position++;
      if (position < word.len() && (word[position] == "+" || word[position] == "-")) position++;
      while (position < word.len() && is_digit(word[position])) begin
        position++;
        exponent++;
      end
      if (exponent == 0) return 0;
    end
    return position == word.len();
  endfunction

  function automatic bit is_whole(string word);
    int position;
    position = 0;
    if (word.len() > 1 && (word[0] == "+" || word[0] == "-")) position = 1;
    if (position >= word.len()) return 0;
    for (int k = position; k < word.len(); k++)
      if (!is_digit(word[k])) return 0;
    return 1;
  endfunction

  // The first word of line, which is left with the rest
  task automatic take(inout string line, output string word);
    int first, last;
    first = 0;
    while (first < line.len() && is_space(line[first])) first++;
    last = first;
    while (last < line.len() && !is_space(line[last])) last++;
    word = "";
    if (last > first) word = line.substr(first, last - 1);
    if (last < line.len()) line = line.substr(last, line.len() - 1);
    else line = "";
  endtask

  task automatic take_real(inout string line, input string where, output real value);
    string word;
    take(line, word);
    if (word.len() == 0) $fatal(1, "%s: the line holds too few values", where);
    if (!is_number(word)) $fatal(1, "%s: '%s' is not a number", where, word);
    value = word.atoreal();
    if (!(value >= -1e300 && value <= 1e300)) $fatal(1, "%s: '%s' is not finite", where, word);
  endtask

  task automatic take_whole(inout string line, input string where, output int value);
    string word;
    take(line, word);
    if (!is_whole(word)) $fatal(1, "%s: '%s' is not a whole number", where, word);
    value = word.atoi();
  endtask

  task automatic expect_word(inout string line, input string where, input string name);
    string word;
    take(line, word);
    if (word != name) $fatal(1, "%s: expected '%s', found '%s'", where, name, word);
  endtask

  task automatic expect_done(input string line, input string where);
    string rest, word;
    rest = line;
    take(rest, word);
    if (word.len() != 0) $fatal(1, "%s: the line holds more values than expected ('%s')", where, word);
  endtask

  // TABLE FILES
  // A table is 'tansy-table KIND', its lines and 'end'. Blank lines are skipped, as the Python reader does.
  task automatic next_line(input int file, input string path, inout int number, output string line, output string where);
    string word, rest;
    line = "";
    while (1) begin
      if ($fgets(line, file) == 0)
        $fatal(1, "%s is truncated: it ends after line %0d without its 'end' line", path, number);
      number++;
      rest = line;
      take(rest, word);
      if (word.len() != 0) break;
    end
    where = $sformatf("%s line %0d", path, number);
  endtask

  task automatic open_table(input string path, input string kind, output int file, output int number);
    string line, where;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s cannot be opened", path);
    number = 0;
    next_line(file, path, number, line, where);
    expect_word(line, where, "tansy-table");
    expect_word(line, where, kind);
    expect_done(line, where);
  endtask

  task automatic close_table(input int file, input string path, inout int number);
    string line, where, word;
    next_line(file, path, number, line, where);
    take(line, word);
    if (word != "end") $fatal(1, "%s: expected 'end', found '%s'", where, word);
    expect_done(line, where);
    while ($fgets(line, file) != 0) begin
      number++;
      take(line, word);
      if (word.len() != 0) $fatal(1, "%s line %0d: text after the 'end' line", path, number);
    end
    $fclose(file);
  endtask

  // Grid line 'NAME COUNT X0 X1 ...', uniform and increasing
  task automatic read_grid(input int file, input string path, inout int number, input string name, input int limit,
                           output real first, output real step, output int count);
    string line, where;
    real value, previous, first_step, spread;
    next_line(file, path, number, line, where);
    expect_word(line, where, name);
    take_whole(line, where, count);
    if (count < 4 || count > limit)
      $fatal(1, "%s: grid %s has %0d points, outside 4 to %0d", where, name, count, limit);
    take_real(line, where, first);
    previous = first;
    first_step = 0.0;
    for (int k = 1; k < count; k++) begin
      take_real(line, where, value);
      if (k == 1) first_step = value - first;
      spread = value - previous - first_step;
      if (spread < 0.0) spread = -spread;
      if (!(value - previous > 0.0) || spread > UNIFORM * first_step + 1e-15)
        $fatal(1, "%s: grid %s is not uniform and increasing", where, name);
      previous = value;
    end
    expect_done(line, where);
    step = (previous - first) / (count - 1);
  endtask

  // INTERPOLATION
  // Catmull-Rom weights of the four grid points first .. first + 3 around x. In an edge box the outer
  // neighbour is the linear extrapolation of that box, folded into the weights of the points inside.
  // Outside the grid, x is clamped to its end and outside is set.
  task automatic cubic(input real x, input real origin, input real step, input int count, output int first,
                       output real w0, output real w1, output real w2, output real w3, output bit outside);
    real position, u, outer;
    int box;
    position = (x - origin) / step;
    outside = 0;
    if (!(position >= 0.0)) begin
      position = 0.0;
      outside = 1;
    end
    if (position > count - 1) begin
      position = count - 1;
      outside = 1;
    end
    box = $rtoi(position);
    if (box > count - 2) box = count - 2;
    u = position - box;
    w0 = 0.5 * u * (u * (2.0 - u) - 1.0);
    w1 = 0.5 * (u * u * (3.0 * u - 5.0) + 2.0);
    w2 = 0.5 * u * (u * (4.0 - 3.0 * u) + 1.0);
    w3 = 0.5 * u * u * (u - 1.0);
    if (box == 0) begin
      // points -1 .. 2 folded onto 0 .. 3
      first = 0;
      outer = w0;
      w0 = w1 + 2.0 * outer;
      w1 = w2 - outer;
      w2 = w3;
      w3 = 0.0;
    end
    else if (box == count - 2) begin
      // points count-3 .. count folded onto count-4 .. count-1
      first = count - 4;
      outer = w3;
      w3 = w2 + 2.0 * outer;
      w2 = w1 - outer;
      w1 = w0;
      w0 = 0.0;
    end
    else first = box - 1;
  endtask

endpackage
