* Bias and threshold current sources, 100 MOhm across each

ibias_source vdd ibias_node 20u
rbias_shunt vdd ibias_node 100meg
ith_source vdd ith_node {ith_current}
rth_shunt vdd ith_node 100meg
