`timescale 1ps/1fs

package diavern_pkg;

  // one "name value" pair a line; a missing file, name or number stops the run
  function automatic real param(input string plusarg, input string name);
    string path, line, key;
    real value;
    int fd;
    if (!$value$plusargs({plusarg, "=%s"}, path))
      $fatal(1, "no +%s=FILE given", plusarg);
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "%s gives no %s", path, name);
    return 0.0;
  endfunction

  function automatic real loop_param(input string name);
    return param("loop_params", name);
  endfunction

  // linear blend between three temperature points, held at the ends
  function automatic real blend(input real temp, input real t0, input real t1, input real t2,
                                input real y0, input real y1, input real y2);
    if (temp <= t0)
      return y0;
    if (temp < t1)
      return y0 + (y1 - y0) * (temp - t0) / (t1 - t0);
    if (temp < t2)
      return y1 + (y2 - y1) * (temp - t1) / (t2 - t1);
    return y2;
  endfunction

  // (exp(rate * s) - 1) / rate, which tends to s as the rate goes to zero
  function automatic real growth(input real rate, input real s);
    real x;
    x = rate * s;
    if (x > -1.0e-6 && x < 1.0e-6)
      return s * (1.0 + 0.5 * x);
    return ($exp(x) - 1.0) / rate;
  endfunction

  // control voltage s seconds into an interval of the filter:
  // level + slope * s + first * exp(first_rate * s) + second * exp(second_rate * s)
  function automatic real path_voltage(input real s, input real level, input real slope,
                                     input real first, input real first_rate,
                                     input real second, input real second_rate);
    return level + slope * s + first * $exp(first_rate * s) + second * $exp(second_rate * s);
  endfunction

  // its integral over the first s seconds, in V s
  function automatic real path_area(input real s, input real level, input real slope,
                                          input real first, input real first_rate,
                                          input real second, input real second_rate);
    return level * s + 0.5 * slope * s * s + first * growth(first_rate, s)
           + second * growth(second_rate, s);
  endfunction

endpackage
