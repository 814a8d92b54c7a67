# missing case: the included file does not exist
include = "tests/cases/crossings_cells_nowhere.toml"
