* Included by the wake and gainstep decks after their transient. The deck sets $blocks
* (supplies, read on v<block>), $nodes (bias nodes of xcore), $outputs, $pairs (the IF
* pairs <pair>p and <pair>n) and $comparisons, and for each comparison a vector
* <comparison>_window: the check's averaging window, then the final value's. A deck that
* also sets $channels and $channel_pairs gets the CH outputs' error as ch_error_mv.
.control
let bias_error_pct = 0
let if_error_mv = 0
let ch_error_mv = 0
let settling_failed = 0
let run_end = time[length(time) - 1]

foreach comparison $comparisons
  let check_from = {$comparison}_window[0]
  let check_to = {$comparison}_window[1]
  let final_from = {$comparison}_window[2]
  let final_to = {$comparison}_window[3]

  * An aborted transient ends early, and meas then reads 0 past its end.
  if run_end lt final_to - 1p
    echo "{$comparison}: the transient stopped at $&run_end s"
    let settling_failed = 1
  end

  * SUPPLY CURRENTS
  foreach block $blocks
    let check = 1e99
    let final = 1e99
    meas tran check avg i(v{$block}) from=$&check_from to=$&check_to
    meas tran final avg i(v{$block}) from=$&final_from to=$&final_to
    if check gt 1e98 | final gt 1e98
      echo "{$comparison}_{$block}_pct: measurement failed"
      let settling_failed = 1
    end
    let {$comparison}_{$block}_final = final
    let {$comparison}_{$block}_pct = abs(check / final - 1) * 100
    print {$comparison}_{$block}_pct
    let value = {$comparison}_{$block}_pct
    if value gt bias_error_pct
      let bias_error_pct = value
    end
  end

  * BIAS NODES
  foreach node $nodes
    let check = 1e99
    let final = 1e99
    meas tran check avg v(xcore.{$node}) from=$&check_from to=$&check_to
    meas tran final avg v(xcore.{$node}) from=$&final_from to=$&final_to
    if check gt 1e98 | final gt 1e98
      echo "{$comparison}_{$node}_pct: measurement failed"
      let settling_failed = 1
    end
    let {$comparison}_{$node}_final = final
    let {$comparison}_{$node}_pct = abs(check / final - 1) * 100
    print {$comparison}_{$node}_pct
    let value = {$comparison}_{$node}_pct
    if value gt bias_error_pct
      let bias_error_pct = value
    end
  end

  * IF OUTPUTS, EACH SIDE
  foreach output $outputs
    let check = 1e99
    let final = 1e99
    meas tran check avg v({$output}) from=$&check_from to=$&check_to
    meas tran final avg v({$output}) from=$&final_from to=$&final_to
    if check gt 1e98 | final gt 1e98
      echo "{$comparison}_{$output}_mv: measurement failed"
      let settling_failed = 1
    end
    let {$comparison}_{$output}_check = check
    let {$comparison}_{$output}_final = final
    let {$comparison}_{$output}_mv = abs(check - final) * 1e3
    print {$comparison}_{$output}_mv
    let value = {$comparison}_{$output}_mv
    if value gt if_error_mv
      let if_error_mv = value
    end
  end

  * IF OUTPUTS, DIFFERENTIAL
  foreach pair $pairs
    let check = {$comparison}_{$pair}p_check - {$comparison}_{$pair}n_check
    let final = {$comparison}_{$pair}p_final - {$comparison}_{$pair}n_final
    let {$comparison}_{$pair}_diff_mv = abs(check - final) * 1e3
    print {$comparison}_{$pair}_diff_mv
    let value = {$comparison}_{$pair}_diff_mv
    if value gt if_error_mv
      let if_error_mv = value
    end
  end

  * CH OUTPUTS
  if $?channels
    foreach output $channels
      let check = 1e99
      let final = 1e99
      meas tran check avg v({$output}) from=$&check_from to=$&check_to
      meas tran final avg v({$output}) from=$&final_from to=$&final_to
      if check gt 1e98 | final gt 1e98
        echo "{$comparison}_{$output}_mv: measurement failed"
        let settling_failed = 1
      end
      let {$comparison}_{$output}_check = check
      let {$comparison}_{$output}_final = final
      let {$comparison}_{$output}_mv = abs(check - final) * 1e3
      print {$comparison}_{$output}_mv
      let value = {$comparison}_{$output}_mv
      if value gt ch_error_mv
        let ch_error_mv = value
      end
    end
    foreach pair $channel_pairs
      let check = {$comparison}_{$pair}p_check - {$comparison}_{$pair}n_check
      let final = {$comparison}_{$pair}p_final - {$comparison}_{$pair}n_final
      let {$comparison}_{$pair}_diff_mv = abs(check - final) * 1e3
      print {$comparison}_{$pair}_diff_mv
      let value = {$comparison}_{$pair}_diff_mv
      if value gt ch_error_mv
        let ch_error_mv = value
      end
    end
  end
end
.endc
