# Liberty output

Every library we write sits under the header of the kit Liberty of the same PVT. From that file we take only header facts: the four units, `nom_process`, `nom_temperature`, `nom_voltage`, the input, output and slew thresholds, `slew_derate_from_library`, `default_max_transition` and the grids of the templates `TIMING_DELAY_7x7ds1` and `CONSTRAINT_4x4`. No cell of the kit file is read. Areas come from `SIZE W BY H` of the cell's MACRO in the kit LEF.

## Functions

| function | use |
|---|---|
| `read_header(path) -> Result<Header>` | kit header with the kit's two templates |
| `read_header_with(path, delay, constraint) -> Result<Header>` | the same with other template names, used on our own files |
| `lef_area(lef, cell) -> Result<f64>` | cell area in um2 |
| `Table::interpolate(x, y) -> Option<f64>` | bilinear on index_1 and index_2, None outside the grid |
| `Table::offgrid_points() -> Vec<(f64, f64)>` | interval midpoints of both axes crossed, last intervals included |
| `check_cell(cell) -> Result<()>` | table shapes, rising indexes, finite values |
| `write_library(header, name, cells) -> String` | Liberty text, header comment naming `necrun library` |
| `write_library_made_by(command, header, name, cells) -> String` | the same with another command in the comment |
| `read_tables(path) -> Result<Vec<CellModel>>` | cells, pins, capacitances and tables read back with liberty-db |
| `yosys_maps(lib, cell) -> Result<()>` | Yosys mapping of a small design onto the cell |
| `yosys_reads_instance(lib, cell) -> Result<()>` | Yosys reads the library and a design that instantiates the cell |
| `yosys_check(lib, cell) -> Result<YosysCheck>` | the mapping, or the instance read for a ff group whose next_state names several pins |

A missing attribute or template in the header fails with its name. liberty-db fills the thresholds, `time_unit` and `voltage_unit` with defaults when they are absent and keeps a value that does not parse aside instead of failing. We therefore check the presence of every header attribute in the text and refuse any attribute that liberty-db set aside. The reader of our own files is just as strict for cells, pins, timing groups and ff or latch groups.

## Written library

- `delay_model : table_lookup`, the units, `nom_*`, thresholds and `default_max_transition` of the header, and one `operating_conditions` group named after the library.
- One `lu_table_template` for each table size in use, named `delay_template_RxC` (input_net_transition by total_output_net_capacitance) or `constraint_template_RxC` (constrained_pin_transition by related_pin_transition). A size that matches the header grid carries that grid. Every table still writes its own index_1 and index_2, so a grown index needs nothing else.
- Pins give direction, `clock : true` where `PinModel::clock` is set, `capacitance` as the mean of `rise_capacitance` and `fall_capacitance`, `max_capacitance` on outputs, and `function`.
- Power pins become `pg_pin` groups with a `voltage_map` entry each, at `nom_voltage` for power and 0 V for ground.
- Numbers are printed with 7 significant digits in plain decimal. The rounding error is below 5e-7 relative, far inside the 1 % rebuild comparison.

`write_library` panics on a cell that `check_cell` refuses, because a NaN or a short row must never reach a file. Callers that can meet such a cell should call `check_cell` first.

liberty-db keeps no file order, so `read_tables` sorts cells and pins by name and timing groups by related pin, timing type and `when`.

## OpenSTA

OpenSTA's read of a written library, with no warning, is one of the checks of `signoff run`, so the project has no reader of its own for it.

## Yosys

`yosys_maps` runs `synth`, `dfflibmap`, `abc`, `stat` on one module chosen from the cell's ff or latch group and then asserts that at least one instance of the cell is left. Because the module holds nothing but the one storage element, a library of this cell alone leaves abc no logic to map.

| group | clear | preset | module |
|---|---|---|---|
| ff, rising clock | | | `dff_plain` |
| ff, rising clock | active low | | `dff_clear_n` |
| ff, rising clock | | active low | `dff_preset_n` |
| ff, rising clock | active low | active low | `dff_clear_preset_n` |
| latch, `enable : "G"` | | | `latch_high` |
| latch, `enable : "G"` | active low | | `latch_high_clear_n` |
| latch, `enable : "!G"` | | | `latch_low` |
| latch, `enable : "!G"` | active low | | `latch_low_clear_n` |

The modules are in `tests/cases/yosys_dff.v` and `tests/cases/yosys_latch.v` and are built into the binary. The run folder is `build/run/yosys/LIB_CELL_TAG` below the working directory, with `yosys.log`, where TAG is taken from a hash of the library path. The child gets `TMPDIR=/tmp` against a reported abc hang under a long TMPDIR with TERM unset or dumb. We did not see that hang with these logic-free designs, with TERM dumb or unset and a TMPDIR of about 150 characters.

Other groups fail with a message: a falling clock, an active-high clear or preset, and a latch with a preset.

The scan flop sg13g2_sdfbbp_1 is not mapped yet. In our runs with Yosys 0.69, dfflibmap used no cell whose `next_state` is not a single pin, and no cell with an input pin that the ff group leaves unused. The scan pins SCD and SCE are always one or the other, and the kit's own model of this cell is not mapped either. Its test is kept as a known miss.

For such a cell `yosys_check` runs `yosys_reads_instance` in place of the mapping. Yosys reads the library with `read_liberty -lib` and a design `top` that instantiates the cell with every signal pin on a port of the same name, and runs `hierarchy -check`, `stat -liberty` and `select -assert-min 1 t:CELL`. Every `Warning:` line of its log fails the check. The design and log are `instance.v` and `instance.log` in the same run folder.
