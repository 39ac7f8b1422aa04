Output buffer pmos width
========================

With equal n and p fins (48 in the last stage), the rising edge at the 50 fF load was 30.6 ps at ss (20 to 80%), just over the 30 ps limit.
The last stage has 60 pmos and 48 nmos fins, and the stage before it 20 and 16.
Rise and fall are then 24.9 and 22.9 ps at ss, and within 0.4 ps of each other at tt.
