// ==============================================================================
//  guilloche_fit.sv  fit file reader and model error count
// ==============================================================================

`timescale 1ns/1fs

package guilloche_fit_pkg;

  string keys[$];
  real   values[$];
  bit    loaded = 1'b0;
  string source = "";
  int    errors = 0;

  // ----------------------------------------------------------------------------
  //  Reading
  // ----------------------------------------------------------------------------
  // The file is read on the first look-up, so every model can ask for its
  // values in its own initial block without an ordering between them.

  function automatic void load();
    string line;
    string key;
    string word;
    string rest;
    real   value;
    int    fd;
    int    count;
    int    number;

    if (!$value$plusargs("fit=%s", source))
      $fatal(1, "fit: no +fit=FILE given");
    fd = $fopen(source, "r");
    if (fd == 0)
      $fatal(1, "fit: cannot open %s", source);

    number = 0;
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      number++;
      if (count <= 0)
        continue;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %g", key, value);
      if (count != 2)
        $fatal(1, "fit: %s line %0d has no value: %s", source, number, line);
      count = $sscanf(line, "%s %s %s", key, word, rest);
      if (count == 3 && rest.substr(0, 0) != "#")
        $fatal(1, "fit: %s line %0d has text after its value: %s", source, number, line);
      keys.push_back(key);
      values.push_back(value);
    end
    $fclose(fd);
    if (keys.size() == 0)
      $fatal(1, "fit: %s holds no values", source);
    loaded = 1'b1;
  endfunction

  // ----------------------------------------------------------------------------
  //  Look-up
  // ----------------------------------------------------------------------------

  function automatic bit has(string key);
    if (!loaded)
      load();
    foreach (keys[index])
      if (keys[index] == key)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic real value(string key);
    if (!loaded)
      load();
    for (int index = keys.size() - 1; index >= 0; index--)
      if (keys[index] == key)
        return values[index];
    $fatal(1, "fit: %s has no key %s", source, key);
    return 0.0;
  endfunction

  function automatic real indexed(string stem, int index, string tail = "");
    return value($sformatf("%s%0d%s", stem, index, tail));
  endfunction

  // ----------------------------------------------------------------------------
  //  Assertion report
  // ----------------------------------------------------------------------------
  // Icarus 13 reports $isunknown of a concatenation as true whatever its bits,
  // so the checks use the reduction of one zero-extended vector instead.

  function automatic bit unknown(logic [63:0] bits);
    return (^bits) === 1'bx;
  endfunction

  // ----------------------------------------------------------------------------
  //  Failure line
  // ----------------------------------------------------------------------------

  function automatic void fail(string where, string message);
    errors++;
    $display("assert: %s: %s at %0.3f ns", where, message, $realtime);
  endfunction

endpackage
