// Model parameters

`timescale 1ns/1fs

package model_params;
  localparam int SIZE = 1024;
  string names [SIZE];
  real values [SIZE];
  int count = 0;
  bit loaded = 0;

  // Read one "name value" pair a line and stop on anything else
  task automatic load(input string path);
    int fd, fields;
    string line, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() <= 1 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2) $fatal(1, "garbled parameter line: %s", line);
      if (value != value) $fatal(1, "parameter %s is not a number", name);
      if (count == SIZE) $fatal(1, "more than %0d parameters", SIZE);
      names[count] = name;
      values[count] = value;
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "no parameters in %s", path);
    loaded = 1;
  endtask

  function automatic bit has(input string name);
    for (int i = 0; i < count; i++)
      if (names[i] == name) return 1;
    return 0;
  endfunction

  function automatic real get(input string name);
    for (int i = 0; i < count; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "parameter %s is missing", name);
    return 0.0;
  endfunction
endpackage
