tran {{step}} {{stop}} 0 {{max_step}}
meas tran receiver_before find v({{probe}}) at={{before}}
meas tran stored_before find v({{stored}}) at={{before}}
meas tran excursion max v(excursion) from={{from}} to={{judged}}
meas tran final find v({{stored}}) at={{judged}}
wrdata glitch.txt v({{probe}})
