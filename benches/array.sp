one side's capacitor array, line capacitances to TOP
* TOP is driven and every port else is held at AC ground by its own source, so
* each source's current is that port's capacitance to TOP alone. The array holds
* no resistance that matters at 1 MHz.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vtop top 0 dc 0 ac 1
vvssa vssa 0 0
vbot0 bot0 0 0
vbot1 bot1 0 0
vbot2 bot2 0 0
vbot3 bot3 0 0
vbot4 bot4 0 0
vbot5 bot5 0 0
vbot6 bot6 0 0
vbot7 bot7 0 0
vbot8 bot8 0 0
vbot9 bot9 0 0
vbot10 bot10 0 0
vbot11 bot11 0 0
vbot12 bot12 0 0
vbot13 bot13 0 0
vbot14 bot14 0 0
vbot15 bot15 0 0
vbot16 bot16 0 0
vbot17 bot17 0 0
vbot18 bot18 0 0
vbot19 bot19 0 0
vbot20 bot20 0 0
vbot21 bot21 0 0
vbot22 bot22 0 0
vbot23 bot23 0 0
vbot24 bot24 0 0
vbot25 bot25 0 0
vbot26 bot26 0 0
vbot27 bot27 0 0
vbot28 bot28 0 0
vbot29 bot29 0 0
vbot30 bot30 0 0
vbot31 bot31 0 0
vbot32 bot32 0 0
vbot33 bot33 0 0
vbot34 bot34 0 0
vbot35 bot35 0 0
vbot36 bot36 0 0
vbot37 bot37 0 0

xdut top vssa
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15 bot16 bot17 bot18
+ bot19 bot20 bot21 bot22 bot23 bot24 bot25 bot26 bot27 bot28 bot29 bot30 bot31 bot32 bot33 bot34 bot35 bot36 bot37
+ cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg

let omega = 2 * pi * real(frequency)
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37
  let c_bot$line = imag(i(vbot$line)) / omega
end
let c_vssa = imag(i(vvssa)) / omega
let c_top = -imag(i(vtop)) / omega
wrdata $SIGNOFF_DIR/array_lines.txt c_top c_vssa c_bot0 c_bot1 c_bot2 c_bot3 c_bot4 c_bot5 c_bot6 c_bot7 c_bot8 c_bot9 c_bot10 c_bot11 c_bot12 c_bot13 c_bot14 c_bot15 c_bot16 c_bot17 c_bot18 c_bot19 c_bot20 c_bot21 c_bot22 c_bot23 c_bot24 c_bot25 c_bot26 c_bot27 c_bot28 c_bot29 c_bot30 c_bot31 c_bot32 c_bot33 c_bot34 c_bot35 c_bot36 c_bot37
.endc

.end
