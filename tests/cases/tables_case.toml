# Small configuration for the table split
include = "tests/cases/tables_case.limits.toml"

[[spec]]
name = "balance"
figure = "balance.balance_db"
max = 1
about = "Branch balance"
