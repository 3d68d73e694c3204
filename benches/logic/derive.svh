// included inside a calibration case, which declares changed(name, value)

// this case's parameter file: the typical one with the case's change
task automatic derive(input string path, input string about);
    string source, line, name, rest;
    int input_file, output_file, count;
    real value;
    if (!$value$plusargs("monitor_params=%s", source))
        $fatal(1, "no +monitor_params=FILE");
    input_file = $fopen(source, "r");
    if (input_file == 0)
        $fatal(1, "cannot open %s", source);
    output_file = $fopen(path, "w");
    if (output_file == 0)
        $fatal(1, "cannot write %s", path);
    $fdisplay(output_file, "# %s with %s", source, about);
    while ($fgets(line, input_file)) begin
        name = "";
        count = $sscanf(line, "%s %f %s", name, value, rest);
        if (count == 2 && name[0] != "#")
            $fdisplay(output_file, "%s %.9e", name, changed(name, value));
    end
    $fclose(input_file);
    $fclose(output_file);
endtask
