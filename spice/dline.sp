.subckt dline t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ vdd vss

Xcell1 t0 t1 vdd vdd vss dcell
Xcell2 t1 t2 vdd vdd vss dcell
Xcell3 t2 t3 vdd vdd vss dcell
Xcell4 t3 t4 vdd vdd vss dcell
Xcell5 t4 t5 vdd vdd vss dcell
Xcell6 t5 t6 vdd vdd vss dcell
Xcell7 t6 t7 vdd vdd vss dcell
Xcell8 t7 t8 vdd vdd vss dcell
Xcell9 t8 t9 vdd vdd vss dcell
Xcell10 t9 t10 vdd vdd vss dcell
Xcell11 t10 t11 vdd vdd vss dcell
Xcell12 t11 t12 vdd vdd vss dcell
Xcell13 t12 t13 vdd vdd vss dcell
Xcell14 t13 t14 vdd vdd vss dcell
Xcell15 t14 t15 vdd vdd vss dcell
Xcell16 t15 t16 vdd vdd vss dcell
Xcell17 t16 t17 vdd vdd vss dcell
Xcell18 t17 t18 vdd vdd vss dcell
Xcell19 t18 t19 vdd vdd vss dcell
Xcell20 t19 t20 vdd vdd vss dcell
Xcell21 t20 t21 vdd vdd vss dcell
Xcell22 t21 t22 vdd vdd vss dcell
Xcell23 t22 t23 vdd vdd vss dcell
Xcell24 t23 t24 vdd vdd vss dcell
Xcell25 t24 t25 vdd vdd vss dcell
Xcell26 t25 t26 vdd vdd vss dcell
Xcell27 t26 t27 vdd vdd vss dcell
Xcell28 t27 t28 vdd vdd vss dcell
Xcell29 t28 t29 vdd vdd vss dcell
Xcell30 t29 t30 vdd vdd vss dcell
Xcell31 t30 t31 vdd vdd vss dcell
Xcell32 t31 t32 vdd vdd vss dcell
Xcell33 t32 t33 vdd vdd vss dcell
Xcell34 t33 t34 vdd vdd vss dcell
Xcell35 t34 t35 vdd vdd vss dcell
Xcell36 t35 t36 vdd vdd vss dcell
Xcell37 t36 t37 vdd vdd vss dcell
Xcell38 t37 t38 vdd vdd vss dcell
Xcell39 t38 t39 vdd vdd vss dcell
Xcell40 t39 t40 vdd vdd vss dcell
Xcell41 t40 t41 vdd vdd vss dcell
Xcell42 t41 t42 vdd vdd vss dcell
Xcell43 t42 t43 vdd vdd vss dcell
Xcell44 t43 t44 vdd vdd vss dcell
Xcell45 t44 t45 vdd vdd vss dcell
Xcell46 t45 t46 vdd vdd vss dcell
Xcell47 t46 t47 vdd vdd vss dcell
Xcell48 t47 t48 vdd vdd vss dcell
Xcell49 t48 t49 vdd vdd vss dcell
Xcell50 t49 t50 vdd vdd vss dcell
Xcell51 t50 t51 vdd vdd vss dcell
Xcell52 t51 t52 vdd vdd vss dcell
Xcell53 t52 t53 vdd vdd vss dcell
Xcell54 t53 t54 vdd vdd vss dcell
Xcell55 t54 t55 vdd vdd vss dcell
Xcell56 t55 t56 vdd vdd vss dcell
Xcell57 t56 t57 vdd vdd vss dcell
Xcell58 t57 t58 vdd vdd vss dcell
Xcell59 t58 t59 vdd vdd vss dcell
Xcell60 t59 t60 vdd vdd vss dcell
Xcell61 t60 t61 vdd vdd vss dcell
Xcell62 t61 t62 vdd vdd vss dcell
Xcell63 t62 t63 vdd vdd vss dcell
Xcell64 t63 t64 vdd vdd vss dcell

* A dummy cell loads t64 like every other tap. Without it the last tap had
* faster edges than the others and its selector path ran early.
Xcell_end t64 t_end vdd vdd vss dcell
.ends
