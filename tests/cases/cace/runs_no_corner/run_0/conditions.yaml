N: 0
temperature: '27'
vdd: '1.8'
