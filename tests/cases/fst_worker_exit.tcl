puts "fst worker: no trap map"
exit 3
