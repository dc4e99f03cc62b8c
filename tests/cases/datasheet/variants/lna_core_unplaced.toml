kind = "analog"

[[spec]]
name = "drain_balance"
figure = "core_balance.balance_db"
max = 2.0
unit = "dB"
about = "Drain balance"

[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 20
unit = "us"
about = "Settling"
