[[spec]]
name = "bank_monotonic"
figure = "bank.bank_monotonic"
