# Flow report cases

These reports and logs were written by OpenROAD on the sequencer and are kept as written, except that the absolute path of the work folder was cut from the logs.

| Folder | Run | Figures |
|---|---|---|
| `routed` | `make flow`: the timing reports of both corners, the detailed router's log and its DRC report | setup slack 14.783 ns (slow), hold slack 0.104 ns (fast), no violation |
| `first_iteration` | the detailed-routing step of the same run repeated with `DETAILED_ROUTE_ARGS="-droute_end_iter 0 -verbose 1 -output_drc x.rpt"`, which stops after the first iteration; `x.rpt` is kept as `5_route_drc.rpt` | 9 violations |
