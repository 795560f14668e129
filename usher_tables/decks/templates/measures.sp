* measurement statements, one block a kind
*@ delay
meas tran {{name}} trig v({{input}}) val={{input_level}} {{input_edge}}=1 td={{start}} targ v({{output}}) val={{output_level}} {{output_edge}}=1 td={{start}}
*@ transition
meas tran {{name}} trig v({{output}}) val={{first_level}} {{output_edge}}=1 td={{start}} targ v({{output}}) val={{second_level}} {{output_edge}}=1 td={{start}}
*@ level
meas tran {{name}} find v({{node}}) at={{time}}
*@ charge
meas tran {{name}} integ i({{source}}) from={{start}} to={{stop}}
*@ average
meas tran {{name}} avg i({{source}}) from={{start}} to={{stop}}
