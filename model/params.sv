// Model parameters and run inputs, from the key-value file that model/run.py writes.
package model_params;

  typedef real numbers_t[$];

  // The table is a class of static members because a class method stays one function, while
  // a package function is copied into each of some fifty calls, which had doubled the compile
  // time.
  class table_of_inputs;
    static numbers_t records[string];
    static bit       loaded = 1'b0;

    // The file named by +inputs= is read on the first request, so that every block can take
    // its parameters in a plain initial block, in any order. Each record is a key, a count and
    // that many numbers, separated by white space.
    static function void load();
      int    file;
      int    count;
      real   value;
      string key;
      string path;

      if (loaded)
        return;
      loaded = 1'b1;
      if (!$value$plusargs("inputs=%s", path))
        $fatal(1, "model: no +inputs= file");
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "model: cannot open %s", path);
      while ($fscanf(file, "%s %d", key, count) == 2) begin
        records[key] = {};
        for (int index = 0; index < count; index++) begin
          if ($fscanf(file, "%g", value) != 1)
            $fatal(1, "model: %s in %s is cut short", key, path);
          records[key].push_back(value);
        end
      end
      if (!$feof(file))
        $fatal(1, "model: unreadable record in %s", path);
      $fclose(file);
    endfunction

    static function numbers_t vector(input string key);
      load();
      if (!records.exists(key))
        $fatal(1, "model: no %s in the inputs", key);
      return records[key];
    endfunction

    static function real item(input string key, input int index);
      void'(vector(key));
      if (index < 0 || index >= records[key].size())
        $fatal(1, "model: %s has no item %0d", key, index);
      return records[key][index];
    endfunction

    static function real number(input string key);
      void'(vector(key));
      if (records[key].size() != 1)
        $fatal(1, "model: %s holds %0d numbers, not one", key, records[key].size());
      return records[key][0];
    endfunction
  endclass

  function automatic numbers_t vector(input string key);
    return table_of_inputs::vector(key);
  endfunction

  function automatic int count(input string key);
    return table_of_inputs::vector(key).size();
  endfunction

  function automatic real item(input string key, input int index);
    return table_of_inputs::item(key, index);
  endfunction

  function automatic real number(input string key);
    return table_of_inputs::number(key);
  endfunction

endpackage
