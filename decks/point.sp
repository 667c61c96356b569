* point ${name} ${description}
${alters}
tran ${step} ${stop} 0 ${max_step}
${measures}
destroy all
