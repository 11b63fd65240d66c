[[spec]]
name = "bank_monotonic"
figure = "bank.bank_monotonic"
min = 1

[[spec]]
name = "bank_tau"
figure = "bank.bank_tau_ps"
max = 2.2
unit = "ps"
