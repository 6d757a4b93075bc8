// Parameter file reader and the random sources shared by the model blocks.
`timescale 1ps/1fs
package fradq_params;

  typedef real real_list[$];

  localparam real UI = 1000.0;  // ps, RCK period and bit time

  string  text[string];
  bit     used[string];
  bit     loaded;                     // zero at start; an initialiser here could run after the first load
  string  file_name;
  int     assertion_errors;

  // ASSERTIONS
  function automatic void fail(string block, string message);
    assertion_errors++;
    $display("%0t ps MODEL ASSERTION %s: %s", $realtime, block, message);
  endfunction

  function automatic void stop(string message);
    $display("MODEL PARAMETER ERROR: %s", message);
    $fatal(1, "model parameter error");
  endfunction

  // PARSING
  function automatic string trim(string s);
    int first = 0;
    int last = s.len() - 1;
    while (first <= last && (s[first] == " " || s[first] == "\t" || s[first] == "\n" || s[first] == "\r"))
      first++;
    while (last >= first && (s[last] == " " || s[last] == "\t" || s[last] == "\n" || s[last] == "\r"))
      last--;
    return (last < first) ? "" : s.substr(first, last);
  endfunction

  function automatic bit is_number(string s);
    bit digit = 0;
    if (s.len() == 0) return 0;
    foreach (s[i]) begin
      byte c = s[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 0;
    end
    return digit;
  endfunction

  function automatic bit is_name(string s);
    if (s.len() == 0) return 0;
    foreach (s[i]) begin
      byte c = s[i];
      if (!((c >= "a" && c <= "z") || (c >= "0" && c <= "9") || c == "_")) return 0;
    end
    return 1;
  endfunction

  function automatic void load();
    int    fd;
    int    line_number = 0;
    string line;
    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", file_name)) stop("no +params=FILE given");
    fd = $fopen(file_name, "r");
    if (fd == 0) stop({"cannot open ", file_name});
    while (!$feof(fd)) begin
      int    equals = -1;
      string name, value;
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      foreach (line[i]) if (line[i] == "#") begin
        line = (i == 0) ? "" : line.substr(0, i - 1);
        break;
      end
      line = trim(line);
      if (line.len() == 0) continue;
      foreach (line[i]) if (line[i] == "=") begin
        equals = i;
        break;
      end
      if (equals <= 0 || equals == line.len() - 1)
        stop($sformatf("%s line %0d is not 'name = value'", file_name, line_number));
      name = trim(line.substr(0, equals - 1));
      value = trim(line.substr(equals + 1, line.len() - 1));
      if (!is_name(name)) stop($sformatf("%s line %0d: bad name '%s'", file_name, line_number, name));
      if (text.exists(name)) stop($sformatf("%s line %0d: %s given twice", file_name, line_number, name));
      text[name] = value;
      used[name] = 0;
    end
    $fclose(fd);
  endfunction

  function automatic real_list get_list(string name);
    real_list values;
    string    value, token;
    load();
    if (!text.exists(name)) stop({"missing parameter ", name, " in ", file_name});
    used[name] = 1;
    value = {text[name], " "};
    token = "";
    foreach (value[i]) begin
      if (value[i] == " " || value[i] == "\t") begin
        if (token.len() > 0) begin
          if (!is_number(token)) stop({"parameter ", name, ": cannot parse '", token, "'"});
          values.push_back(token.atoreal());
        end
        token = "";
      end else token = {token, string'(value[i])};
    end
    if (values.size() == 0) stop({"parameter ", name, " has no value"});
    return values;
  endfunction

  function automatic real get(string name);
    real_list values = get_list(name);
    if (values.size() != 1) stop($sformatf("parameter %s wants one value, has %0d", name, values.size()));
    return values[0];
  endfunction

  function automatic real_list get_fixed(string name, int count);
    real_list values = get_list(name);
    if (values.size() != count)
      stop($sformatf("parameter %s wants %0d values, has %0d", name, count, values.size()));
    return values;
  endfunction

  function automatic int get_int(string name);
    real value = get(name);
    if (value != real'($rtoi(value))) stop({"parameter ", name, " must be a whole number"});
    return $rtoi(value);
  endfunction

  function automatic void check_all_used();
    foreach (used[name]) if (!used[name]) stop({"unknown parameter ", name, " in ", file_name});
  endfunction

  // RANDOM SOURCES
  function automatic longint unsigned seed_for(int block, int index);
    longint unsigned s = longint'(get_int("seed")) * 64'h9E3779B97F4A7C15
                         + longint'(block) * 64'hBF58476D1CE4E5B9 + longint'(index) * 64'h94D049BB133111EB;
    s ^= s >> 31;
    return (s == 0) ? 64'h1 : s;
  endfunction

  function automatic real uniform(inout longint unsigned s);
    longint unsigned scrambled;
    s ^= s >> 12;
    s ^= s << 25;
    s ^= s >> 27;
    scrambled = (s * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(scrambled) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(inout longint unsigned s);
    real u1 = uniform(s);
    real u2 = uniform(s);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // TABLES
  function automatic real interpolate(real_list x, real_list y, real at);
    if (at <= x[0]) return y[0];
    for (int i = 1; i < x.size(); i++)
      if (at <= x[i]) return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y[y.size() - 1];
  endfunction

  function automatic void check_increasing(string name, real_list x);
    for (int i = 1; i < x.size(); i++)
      if (x[i] <= x[i - 1]) stop({"table ", name, " must rise strictly"});
  endfunction

endpackage
