# Loop bench judged the behavioural top

`make lock-tt` reported `lock_tt` met after 9 seconds. The loop bench took its top from PISTIL_LOOP_TOP with the behavioural stand-in as the default, and signoff runs the command without that variable, so the signoff runs had been judging `model/loop_behav.spice`. The default is now the transistor top, and the behavioural one is run only by naming it (`--top behav`).
