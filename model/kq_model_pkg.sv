`timescale 1ns / 1fs

// Run-file access shared by the real-number models
package kq_model_pkg;

  // One value from the run file named by +params, written as lines of "key row column value".
  // A key that is missing or a line that does not parse stops the run.
  function automatic real value(string key, int row = 0, int column = 0);
    string path;
    string name;
    int    fd;
    int    line_row;
    int    line_column;
    int    fields;
    real   number;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "kq_model_pkg: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kq_model_pkg: cannot open %s", path);

    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %d %d %e\n", name, line_row, line_column, number);
      if (fields != 4) begin
        if ($feof(fd) && fields <= 0) break;
        $fatal(1, "kq_model_pkg: unparsed line in %s", path);
      end
      if (name == key && line_row == row && line_column == column) begin
        $fclose(fd);
        return number;
      end
    end

    $fclose(fd);
    $fatal(1, "kq_model_pkg: %s %0d %0d missing from %s", key, row, column, path);
    return 0.0;
  endfunction

  function automatic int count(string key);
    return int'(value(key));
  endfunction

endpackage
