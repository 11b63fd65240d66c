[[spec]]
name = "bank_tau"
figure = "bank.bank_tau_ps"
max = 2.5
[[spec
