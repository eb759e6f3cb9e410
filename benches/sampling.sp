* sampling: the bootswitch's sample and hold record alone, for the model's sampling error

.include $ROOT/benches/sampling.inc
.end
