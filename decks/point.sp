* point ${name} ${description}
${alters}
${stop_when}
tran ${step} ${stop} 0 ${max_step}
${measures}
destroy all
delete all
save ${saved}
