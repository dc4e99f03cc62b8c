kind = "analog"

[[spec]]
name = "drain_balance"
figure = "core_balance.balance_db"
max = 2.0
unit = "dB"
about = "Drain balance"
