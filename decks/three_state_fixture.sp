* three-state fixture of {output}: a switch from the Z source, closed to hold or drive the output, and a pull resistor
{source} {source_node} 0 pwl(0 0 1 0)
{control} {control_node} 0 pwl(0 0 1 0)
{switch} {output_node} {source_node} {control_node} 0 pinor_switch
{pull_source} {pull_node} 0 pwl(0 0 1 0)
{pull} {output_node} {pull_node} {pull_off}
.model pinor_switch sw vt=0.5 vh=0.1 ron={switch_ohms} roff={pull_off}
