# The MiM x4 fault against the window margin

Written by run.py at 42425e9: the 29 candidates of designs/ring.yaml's sizing that reach the target, each as sized, estimated extracted with stage 2's MiM units at twice the side at tt, 27 C, 1.8 V and ss_rhigh_chigh, -40 C, 1.62 V (1.9 s, 0 launches).

    nfet W/L um   load um  MiM unit um  worst screened margin  faulted tt MHz  faulted slow MHz  caught by
    5/6 (chosen)  10.5     1.565        +30.6%                 18.108          14.232            nothing
    5/6           7        4.45         +27.8%                 15.234          11.153            freq_tt
    5/6           5        6.375        +25.6%                 14.170          9.952             freq_tt, freq_corners
    4/5           15       2.425        +25.3%                 16.574          12.113            nothing
    4/5           10.5     4.2          +24.3%                 14.565          10.224            freq_tt
    4/5           7        6.045        +23.0%                 13.485          9.167             freq_tt, freq_corners
    3/4           7        7.05         +18.9%                 12.718          8.157             freq_tt, freq_corners
    3/4           10.5     5.485        +18.7%                 12.850          8.418             freq_tt, freq_corners
    3/4           15       4.195        +18.3%                 13.554          9.026             freq_tt, freq_corners
    3/4           21       2.96         +17.5%                 14.885          10.113            freq_tt
    3/4           30       1.375        +16.7%                 17.482          12.465            nothing
    2/3           10.5     6.22         +13.5%                 12.149          7.530             freq_tt, freq_corners
    2/3           15       5.1          +11.5%                 12.183          7.632             freq_tt, freq_corners
    1/1           7        8.605        +9.4%                  11.936          6.932             freq_tt, freq_corners
    2/3           21       4.12         +8.9%                  12.594          7.949             freq_tt, freq_corners
    1/0.5         5        10.53        +8.0%                  11.401          6.492             freq_tt, freq_corners
    1/0.5         7        9.13         +5.6%                  10.773          6.161             freq_tt, freq_corners
    1/1           10.5     7.205        +5.6%                  11.227          6.471             freq_tt, freq_corners
    2/3           30       3.115        +5.4%                  13.518          8.600             freq_tt, freq_corners
    1/2           15       5.455        +5.4%                  11.967          7.115             freq_tt, freq_corners
    1/0.5         10.5     7.645        +1.6%                  10.438          6.001             freq_tt, freq_corners
    1/1           15       6.125        +1.1%                  10.930          6.321             freq_tt, freq_corners
    1/2           21       4.595        +0.7%                  11.781          7.049             freq_tt, freq_corners
    1/0.5         15       6.49         -3.0%                  10.404          5.963             freq_tt, freq_corners
    1/1           21       5.215        -4.2%                  10.878          6.291             freq_tt, freq_corners
    1/2           30       3.76         -6.1%                  11.955          7.188             freq_tt, freq_corners
    1/0.5         21       5.52         -8.4%                  10.504          5.971             freq_tt, freq_corners
    1/1           30       4.335        -11.9%                 11.072          6.370             freq_tt, freq_corners
    1/0.5         30       4.6          -15.6%                 10.721          6.030             freq_tt, freq_corners

26 of the 29 candidates catch the fault.
The best of them has a worst screened margin of +27.8%, against +30.6% for the chosen design.

Transients of the chosen design under the fault:

    point                          estimate MHz  transient MHz  difference
    tt, 27 C, 1.8 V                18.108        18.118         -0.05%
    ss_rhigh_chigh, -40 C, 1.62 V  14.232        14.239         -0.05%
