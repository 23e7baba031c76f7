switches at {{ corner }} and {{ temperature }} C, swept by lervik_sizer
.lib {{ library }} {{ corner }}
.temp {{ temperature }}
* Drain and source sit on one node, so each device's gds is its on-conductance at that node voltage.
Vx x 0 0
Vgate gate 0 {{ drives[0] }}
Vbulk bulk 0 {{ drives[0] }}
Xn x gate x 0 sky130_fd_pr__nfet_01v8 w={{ width }} l={{ length }} nf=1
Xp x 0 x bulk sky130_fd_pr__pfet_01v8 w={{ width }} l={{ length }} nf=1
.control
set num_threads=1
set wr_singlescale
set appendwrite
save @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[gds]
{%- for drive in drives %}
alter Vgate dc={{ drive }}
alter Vbulk dc={{ drive }}
dc Vx 0 {{ drive }} {{ step }}
wrdata switch.txt @m.xn.msky130_fd_pr__nfet_01v8[gds] @m.xp.msky130_fd_pr__pfet_01v8[gds]
destroy all
{%- endfor %}
echo sweep finished
.endc
.end
